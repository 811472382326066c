# trim_dac: step string in one row over two rows of nmos switches, the long legs lying
# across the top, the bit inverters in a digital row beside them

drc off
load trim_dac
snap internal

source [file join [file dirname [info script]] lib.tcl]

# A resistor lying along x, its lower left corner at x y: the generator draws it upright and
# the rotation keeps that corner. Returns the x of its two heads.
proc res_across {device name l x y} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name l $l guard 0
    select cell $name
    rotate 90
    select clear
    set length [expr {$l - 0.16 + 4.32}]
    return [list [expr {$x + 1.06}] [expr {$x + $length - 1.06}]]
}

# a channel whose exits are the side columns of its nets and the given drops
proc drop_channel {name terms drops y0 dir} {
    channel $name $terms [concat [exits_for [nets_of $terms]] $drops] $y0 $dir
}

proc count {terms drops} {lindex [levels $terms [concat [exits_for [nets_of $terms]] $drops]] 0}

# the digital row's channels end on its own columns
proc digital_exits {terms} {
    set e {}
    foreach n [nets_of $terms] {
        if {[dict exists $::digital_col $n]} {lappend e $n [dict get $::digital_col $n]}
    }
    return $e
}
proc digital_count {terms} {lindex [levels $terms [digital_exits $terms]] 0}
proc digital_channel {name terms y0 dir} {channel $name $terms [digital_exits $terms] $y0 $dir}

# ---------------------------------------------------------------------------
# Side columns. The tree's gate tracks end on the right columns and the digital row's tracks
# on columns of its own further right, joined to them by metal4 straps. Shared columns would
# let tracks from either side meet at one height.

set bit_nets {D0 d0b D1 d1b D2 d2b D3 d3b D4 d4b D5 d5b}
set left_nets {VSS VREF VTRIM tap0}
set right_nets [concat tap63 $bit_nets]
set digital_nets [concat VSS $bit_nets VDD]
set left_col [column_xs $left_nets 0.5 1.0]
set ring_x1 [expr {[llength $left_nets] * 1.0 + 1.0}]

# ---------------------------------------------------------------------------
# Step string: 63 units, a dummy at each end. Tap k lies at xs + (k + 0.5) p, even taps on
# the bottom heads and odd ones on the top heads.

set p 2.4
set step_l 4.99
set xs [expr {$ring_x1 + 2.0}]
set tap_nodes {}
for {set k 0} {$k < 64} {incr k} {lappend tap_nodes tap$k}
set string_units [string_units [concat D [lrepeat 63 S] D] \
    [dict create S [list $tap_nodes [lrepeat 63 $step_l]]]]
proc tap_x {k} {expr {$::xs + ($k + 0.5) * $::p}}

# ---------------------------------------------------------------------------
# Switch rows. Row A holds level 0 under the taps. Row B holds levels 1 to 5 in tree order,
# switch m of level L at xs + 2^(L-1) (2m + 1) p, under the middle of the two nodes it joins.
# Every switch has its input on the side away from its output's next switch.

proc switch_finger {level m} {
    set in [expr {$level == 0 ? "tap$m" : "n${level}_$m"}]
    set out [expr {$level == 5 ? "VTRIM" : "n[expr {$level + 1}]_[expr {$m / 2}]"}]
    set gate [expr {$m % 2 == 0 ? "d${level}b" : "D$level"}]
    if {$m % 2 == 0} {set left $in; set right $out} else {set left $out; set right $in}
    list n XS${level}_$m 1 0.5 $left $right $gate
}

set rowa {}
set axs {}
for {set k 0} {$k < 64} {incr k} {
    lappend rowa [switch_finger 0 $k]
    lappend axs [tap_x $k]
}

set rowb {}
set bxs {}
for {set level 1} {$level <= 5} {incr level} {
    for {set m 0} {$m < 64 >> $level} {incr m} {
        lappend rowb [switch_finger $level $m]
        lappend bxs [expr {$xs + (1 << $level) * (2 * $m + 1) * $p / 2.0}]
    }
}

# n1 nodes drop from row A's channel to row B's between their two switches, odd taps from
# the top channel to the bottom one between their two units
set n1_drops {}
for {set j 0} {$j < 32} {incr j} {lappend n1_drops n1_$j [expr {$xs + (2 * $j + 1) * $p}]}
set odd_drops {}
for {set j 0} {$j < 32} {incr j} {
    lappend odd_drops tap[expr {2 * $j + 1}] [expr {$xs + (2 * $j + 1.5) * $p}]
}

# digital row: the six inverters, nmos below and pmos above
set nrow {{tap p VSS}}
set prow {{tap n VDD}}
foreach b {0 1 2 3 4 5} {
    lappend nrow [list n XIN$b 0.5 0.15 VSS d${b}b D$b]
    lappend prow [list p XIP$b 1 0.15 VDD d${b}b D$b]
}
lappend nrow {tap p VSS}
lappend prow {tap n VDD}

# ---------------------------------------------------------------------------
# Legs across the top: bottom leg B1..B4 from VSS to tap0, then top leg T1..T9 from tap63 to
# VREF, one above the other, joined head to head at alternate ends. VSS, tap0 and VREF end on
# the left, tap63 on the right.

set leg_pitch 2.4
set bottom_l 166.17
set top_l 170.39
set legs {}
foreach k {1 2 3 4} {lappend legs [list XRB$k $bottom_l]}
foreach k {1 2 3 4 5 6 7 8 9} {lappend legs [list XRT$k $top_l]}
set leg_x1 [expr {$ring_x1 + 1.5}]
set leg_x2 [expr {$leg_x1 + $top_l - 0.16 + 4.32}]
set ring_x2 [expr {max($leg_x2, $xs + 64 * $p + 1.41) + 1.5}]
set right_col [column_xs $right_nets [expr {$ring_x2 + 1.5}] 1.0]
set digital_x [expr {$ring_x2 + 1.5 + [llength $right_nets] * 1.0}]
set digital_col [column_xs $digital_nets $digital_x 1.0]
set ring2_x1 [expr {$digital_x + [llength $digital_nets] * 1.0 + 0.5}]
set dx0 [expr {$ring2_x1 + 2.0}]
lassign [row_x $nrow $dx0] nxs nend
lassign [row_x $prow $dx0] pxs pend

# ---------------------------------------------------------------------------
# Level counts at a trial height

set hs 1.4
set hn [expr {0.5 / 2.0 + 0.9}]
set hp [expr {1 / 2.0 + 0.9}]

# the string's terms without its dummies, which are strapped to the ring instead
proc string_terms {ybot draw} {
    lassign [res_array XRS $::string_units $::xs $ybot $::step_l sky130_fd_pr__res_high_po_1p41 \
        1.41 $::p $draw] bottom top
    list [lrange $bottom 1 end-1] [lrange $top 1 end-1]
}
lassign [string_terms 0 0] sb st

lassign [row_terms $rowa $axs 0 1 0] a_sd a_g
lassign [row_terms $rowb $bxs 0 1 0] b_sd b_g
lassign [row_terms $nrow $nxs 0 1 0] n_sd n_g
lassign [row_terms $prow $pxs 0 -1 0] p_sd p_g
lappend n_sd [list VSS $ring2_x1 0 m1]
lappend b_g [list VSS $ring_x1 0 m1]

set c_ng [digital_count $n_g]
set c_nsd [digital_count $n_sd]
set c_psd [digital_count $p_sd]
set c_pg [digital_count $p_g]
set c_bg [count $b_g {}]
set c_bsd [count $b_sd $n1_drops]
set c_ag [count $a_g {}]
set c_mid [count [concat $a_sd $sb] [concat $n1_drops $odd_drops]]
set c_top [count $st $odd_drops]

# ---------------------------------------------------------------------------
# Vertical stack, bottom up: row B, row A, the string between its two channels and the legs,
# all in one ring, with the digital rows in a ring of their own beside it

set ring1_y1 0.0
set by [expr {$ring1_y1 + 0.6 + [band $c_bg] + $hs}]
set ay [expr {$by + $hs + [band $c_bsd] + [band $c_ag] + 1.0 + $hs}]
set sbot [expr {$ay + $hs + 0.3 + [band $c_mid]}]
set stop [expr {$sbot + $step_l - 0.16 + 4.32}]
set leg_y0 [expr {$stop + 0.3 + [band $c_top] + 0.5}]
set ring1_y2 [expr {$leg_y0 + 12 * $leg_pitch + 1.41 + 1.0}]

set ring2_y1 0.0
set ny [expr {$ring2_y1 + 0.6 + [band $c_ng] + $hn}]
set py [expr {$ny + $hn + [band $c_nsd] + [band $c_psd] + $hp}]
set ring2_y2 [expr {$py + $hp + [band $c_pg] + 0.6}]

row_draw $nrow $nxs $ny [expr {$hn - 0.4}] 1
row_draw $prow $pxs $py [expr {$hp - 0.4}] -1
row_draw $rowb $bxs $by 1.0 1
row_draw $rowa $axs $ay 1.0 1
lassign [string_terms $sbot 1] sb st

rect nwell [expr {$dx0 - 0.8}] [expr {$py - $hp}] [expr {$pend + 0.2}] [expr {$py + $hp}]

lassign [row_terms $nrow $nxs $ny 1 [expr {$hn - 0.4}]] n_sd n_g
lassign [row_terms $prow $pxs $py -1 [expr {$hp - 0.4}]] p_sd p_g
lassign [row_terms $rowb $bxs $by 1 1.0] b_sd b_g
lassign [row_terms $rowa $axs $ay 1 1.0] a_sd a_g
lappend n_sd [list VSS $ring2_x1 [expr {$ny + $hn + 0.3}] m1]
lappend b_g [list VSS $ring_x1 [expr {$by - $hs - 0.3}] m1]

digital_channel n_sd $n_sd [expr {$ny + $hn + 0.3}] 1
digital_channel n_g $n_g [expr {$ny - $hn - 0.3}] -1
digital_channel p_sd $p_sd [expr {$py - $hp - 0.3}] -1
digital_channel p_g $p_g [expr {$py + $hp + 0.3}] 1
route_channel b_g $b_g [expr {$by - $hs - 0.3}] -1
drop_channel b_sd $b_sd $n1_drops [expr {$by + $hs + 0.3}] 1
route_channel a_g $a_g [expr {$ay - $hs - 1.3}] -1
drop_channel mid [concat $a_sd $sb] [concat $n1_drops $odd_drops] [expr {$ay + $hs + 0.3}] 1
drop_channel top $st $odd_drops [expr {$stop + 0.3}] 1

# Row A lies beyond the 15 um latch-up reach of the ring, so a substrate tap strip runs under
# it from side to side. It stops at local interconnect, which lets the metal1 gate stubs cross.
set strip_y [expr {$ay - $hs - 0.35}]
rect psd $ring_x1 [expr {$strip_y - 0.21}] $ring_x2 [expr {$strip_y + 0.21}]
rect psc [expr {$ring_x1 + 0.3}] [expr {$strip_y - 0.085}] [expr {$ring_x2 - 0.3}] [expr {$strip_y + 0.085}]
rect locali $ring_x1 [expr {$strip_y - 0.17}] $ring_x2 [expr {$strip_y + 0.17}]

# the string's dummies, both heads strapped to the ring on metal1
foreach {x ring} [list $xs $ring_x1 [expr {$xs + 64 * $p}] $ring_x2] {
    foreach y [list [expr {$sbot + 1.06}] [expr {$stop - 1.06}]] {
        rect metal1 $ring [expr {$y - 0.16}] $x [expr {$y + 0.16}]
    }
}

# legs, and the metal1 links between the heads that they share
set heads {}
set k 0
foreach leg $legs {
    lassign $leg name l
    set y [expr {$leg_y0 + $k * $leg_pitch}]
    lappend heads [concat [res_across sky130_fd_pr__res_high_po_1p41 $name $l $leg_x1 $y] \
        [expr {$y + 0.705}]]
    incr k
}
foreach {a side} {0 1 1 0 2 1 4 0 5 1 6 0 7 1 8 0 9 1 10 0 11 1} {
    set x [lindex $heads $a $side]
    rect metal1 [expr {$x - 0.16}] [lindex $heads $a 2] [expr {$x + 0.16}] [lindex $heads [expr {$a + 1}] 2]
}

# leg ends out to their columns on metal2
foreach {net unit side} {VSS 0 0 tap0 3 0 tap63 4 1 VREF 12 0} {
    lassign [lindex $heads $unit] left right y
    set x [expr {$side ? $right : $left}]
    set col [expr {$side ? [dict get $right_col $net] : [dict get $left_col $net]}]
    via1 $x $y
    rect metal2 [expr {min($x, $col) - 0.16}] [expr {$y - 0.16}] [expr {max($x, $col) + 0.16}] [expr {$y + 0.16}]
    via2 $col $y
    dict lappend ::exits $net [list $col $y]
}

# Straps on metal4 from the right columns to the digital row's, and from the digital row's
# VSS column to the main ring beside row B, where no track crosses the ring
set k 0
foreach net $bit_nets {
    set y [expr {$by + 1.6 + $k * 0.8}]
    set xa [dict get $right_col $net]
    set xb [dict get $digital_col $net]
    rect metal4 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
    foreach x [list $xa $xb] {
        via3 $x $y
        dict lappend ::exits $net [list $x $y]
    }
    incr k
}
stack $ring_x2 $by metal1 metal4
pad metal3 $ring_x2 $by 0.25
set xb [dict get $digital_col VSS]
rect metal4 $ring_x2 [expr {$by - 0.15}] $xb [expr {$by + 0.15}]
via3 $xb $by
dict lappend ::exits VSS [list $xb $by]

# guard rings, each tied into a VSS track at its west side
ring p $ring_x1 $ring1_y1 $ring_x2 $ring1_y2
ring p $ring2_x1 $ring2_y1 [expr {max($nend, $pend) + 1.2}] $ring2_y2

columns

# ---------------------------------------------------------------------------
# Pins along the south side in the schematic's order

boundary 1.0
foreach name {VDD VSS VREF D0 D1 D2 D3 D4 D5 VTRIM} {
    edge_pin $name s {*}[column_foot $name]
}

finish trim_dac
