# bias_gen: the 1:8 pair as a 3 x 3 centroid, pmos mirror rows, logic rows and three resistor tiers

drc off
load bias_gen
snap internal

source [file join [file dirname [info script]] lib.tcl]

# ---------------------------------------------------------------------------
# Resistor snakes

# The long w = 0.35 units are drawn as the generator's snakes. An even finger count brings
# both ends out at the bottom. The generator leaves the ends on li, so we add the contacts
# up to metal1 ourselves.
set snake_gap 0.65

proc snake_width {nx} {expr {$nx * 0.83 - 0.48}}

# finger height that gives the unit length, from the lengths Magic extracts from its snakes
proc snake_finger {length nx} {expr {($length - ($nx - 1) * 4.29) / $nx + 4.16}}

proc snake {name length nx x ybot} {
    box ${x}um ${ybot}um ${x}um ${ybot}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name \
        l [format %.3f [snake_finger $length $nx]] nx $nx snake 1 guard 0
    set ends [list [expr {$x + 0.175}] [expr {$x + [snake_width $nx] - 0.175}]]
    foreach xe $ends {stack $xe [expr {$ybot + 1.08}] locali metal1 0.17 1.6}
    return $ends
}

# A tier of snakes side by side: each unit is {name left right length nx}. Returns the
# bottom terminals and the tier's right end; draws the tier unless told only to count.
proc snake_tier {units x0 ybot {draw 1}} {
    set terms {}
    set x $x0
    foreach u $units {
        lassign $u name left right length nx
        set xl [expr {$x + 0.175}]
        set xr [expr {$x + [snake_width $nx] - 0.175}]
        if {$draw} {snake $name $length $nx $x $ybot}
        lappend terms [list $left $xl [expr {$ybot + 1.08}] m1] [list $right $xr [expr {$ybot + 1.08}] m1]
        set x [expr {$x + [snake_width $nx] + $::snake_gap}]
    }
    return [list $terms [expr {$x - $::snake_gap}]]
}

# units of a string in order: {name left right length nx}
proc string_snakes {prefix nodes length nx} {
    set units {}
    for {set k 1} {$k < [llength $nodes]} {incr k} {
        lappend units [list $prefix$k [lindex $nodes [expr {$k - 1}]] [lindex $nodes $k] $length $nx]
    }
    return $units
}

# ---------------------------------------------------------------------------
# Device rows. A finger is {kind name w l left right gate}.

# dummy rows above and below the pair, and a dummy at each end of its rows
proc dummies {kind prefix count} {
    set row {}
    for {set i 1} {$i <= $count} {incr i} {
        if {$kind eq "n"} {
            lappend row [list n $prefix$i 2 2 VSS VSS VSS]
        } else {
            lappend row [list p $prefix$i 2 2 VDD VDD VDD]
        }
    }
    return $row
}

set dummy_low [concat {{tap p VSS}} [dummies n XDL 5] {{tap p VSS}}]
set dummy_high [concat {{tap p VSS}} [dummies n XDH 5] {{tap p VSS}}]

# 3 x 3 centroid, XMN1 in the middle
set pair_1 {
    {tap p VSS}
    {n XDA1 2 2 VSS VSS VSS}
    {n XMN2_1 2 2 NS X VN}
    {n XMN2_2 2 2 X NS VN}
    {n XMN2_3 2 2 NS X VN}
    {n XDA2 2 2 VSS VSS VSS}
    {tap p VSS}
}

set pair_2 {
    {tap p VSS}
    {n XDB1 2 2 VSS VSS VSS}
    {n XMN2_4 2 2 NS X VN}
    {n XMN1 2 2 VSS VN VN}
    {n XMN2_5 2 2 X NS VN}
    {n XDB2 2 2 VSS VSS VSS}
    {tap p VSS}
}

set pair_3 {
    {tap p VSS}
    {n XDC1 2 2 VSS VSS VSS}
    {n XMN2_6 2 2 NS X VN}
    {n XMN2_7 2 2 X NS VN}
    {n XMN2_8 2 2 NS X VN}
    {n XDC2 2 2 VSS VSS VSS}
    {tap p VSS}
}

# The detector's replica of MN2 has a row of its own, so that D, which steps when the
# detector fires, has no track in the pair's channels.
set replica {
    {tap p VSS}
    {n XMX_1 2 2 NX D VN}
    {n XMX_2 2 2 D NX VN}
    {n XMX_3 2 2 NX D VN}
    {n XMX_4 2 2 D NX VN}
    {tap p VSS}
    {n XMX_5 2 2 NX D VN}
    {n XMX_6 2 2 D NX VN}
    {n XMX_7 2 2 NX D VN}
    {n XMX_8 2 2 D NX VN}
    {tap p VSS}
}

# Start-up, detector inverters, monitor comparator and BIAS_OK logic. The cascode sits first,
# in the row next to the pmos rows, which keeps VP short. Its drain VP faces KD, which is high
# once the bias is up, rather than the tap or a source on VSS.
set logic_n {
    {tap p VSS}
    {n XMC_1 8 0.5 X VP VC}
    {n XMQN2 0.42 0.15 KD VSS KB}
    {n XMEN1 0.42 0.15 VSS ENB EN}
    {n XMOFF2 0.42 0.15 VN VSS ENB}
    {n XMQS2 0.42 0.15 VSS NQ ENB}
    {n XMQS 0.42 0.15 NQ VSS DB}
    {n XMQN 0.42 0.15 VSS KB S2}
    {n XMI1N 0.42 0.15 VSS DB D}
    {n XMI2N 0.42 0.15 DD VSS DB}
    {tap p VSS}
    {n XMCB4 0.42 0.15 VSS NBC ENB}
    {n XMC12 0.42 0.15 OKA VSS DB}
    {n XMI3N 0.42 0.15 VSS OKB OKA}
    {n XMG1 0.42 0.15 BIAS_OK VSS OKB}
    {n XMG2 0.42 0.15 VSS BIAS_OK DB}
    {n XMSW2 1 0.15 NR VSS EN}
    {n XMH 4 0.15 VSS NB OKB}
    {tap p VSS}
    {n XMCB3 2 2 NBC VSS NBC}
    {n XMC5 2 2 VSS TAIL NBC}
    {n XMC10 2 2 OKA VSS NBC}
    {tap p VSS}
    {n XMC1 8 2 C1 TAIL VDIV}
    {n XMC2 8 2 TAIL C2 VRD}
    {tap p VSS}
}

set logic_p {
    {tap n VDD}
    {p XMEN2 0.84 0.15 VDD ENB EN}
    {p XMOFF1 0.42 0.15 VDD VP EN}
    {p XMQP 0.84 0.15 VDD KB S2}
    {p XMQP2 0.84 0.15 VDD KD KB}
    {p XMDS 0.42 0.15 DH D DB}
    {p XMI1P 0.84 0.15 VDD DB D}
    {p XMI2P 0.84 0.15 DD VDD DB}
    {tap n VDD}
    {p XMC7 0.42 0.15 VDD C1 DD}
    {p XMI3P 0.84 0.15 OKB VDD OKA}
    {p XMG3 0.84 0.15 VDD G1 OKB}
    {p XMG4 0.84 0.15 G1 BIAS_OK DB}
    {p XMSW1 1 0.15 DTOP VDD ENB}
    {tap n VDD}
    {p XMC3 4 4 VDD C2 C2}
    {p XMC4 4 4 C1 VDD C2}
    {p XMC8 2 1 VDD OKA C1}
    {tap n VDD}
}

# pmos units on VP, each output's units spread over the three rows
proc unit {name drain} {
    if {[regexp {_(\d+)$} $name -> k] && $k % 2 == 0} {
        return [list p $name 2 2 $drain VDD VP]
    }
    return [list p $name 2 2 VDD $drain VP]
}

set units_a [list {tap n VDD} {p XMK1 0.42 0.15 VDD K1 ENB} {p XMK2 0.42 0.15 K1 K2 KD} \
    {p XDPA1 2 2 VDD VDD VDD} \
    [unit XMO_IB_SRC_1 IB_SRC] [unit XMO_IB_GATE_1 IB_GATE] [unit XMO_IB_SUM_1 IB_SUM] \
    [unit XMO_IB_CMP_1 IB_CMP] {tap n VDD} [unit XMO_IE_1 IE_PNP] [unit XMO_IB_CMP_2 IB_CMP] \
    [unit XMO_IB_SUM_2 IB_SUM] [unit XMO_IB_GATE_2 IB_GATE] [unit XMO_IB_SRC_2 IB_SRC] \
    {p XDPA2 2 2 VDD VDD VDD} {tap n VDD}]

set units_b [list {tap n VDD} {p XMPA 2 2 VC VDD VP} {p XDPB1 2 2 VDD VDD VDD} \
    [unit XMO_IE_2 IE_PNP] [unit XMO_IE_3 IE_PNP] [unit XMO_IE_4 IE_PNP] [unit XMO_IE_5 IE_PNP] \
    {tap n VDD} {p XMPB 2 2 VP VDD VP} [unit XMO_IE_6 IE_PNP] \
    [unit XMO_IE_7 IE_PNP] [unit XMO_IE_8 IE_PNP] [unit XMO_IE_9 IE_PNP] \
    {p XDPB2 2 2 VDD VDD VDD} {tap n VDD}]

set units_c [list {tap n VDD} {p XDPC1 2 2 VDD VDD VDD} \
    [unit XMO_IE_10 IE_PNP] {p XMD 2 2 VDD D VP} {p XMDH 2 4 VDD DH VP} {tap n VDD} \
    {p XMQ 2 2 VDD S2 VP} {p XMCB1 2 4 VDD NBC VP} [unit XMO_IE_11 IE_PNP] \
    [unit XMO_IE_12 IE_PNP] {p XDPC2 2 2 VDD VDD VDD} {tap n VDD}]

# name fingers sddir, bottom up
set rows [list \
    [list dummy_low $dummy_low 1] \
    [list pair_1 $pair_1 -1] \
    [list pair_2 $pair_2 1] \
    [list pair_3 $pair_3 -1] \
    [list dummy_high $dummy_high 1] \
    [list replica $replica 1] \
    [list logic_n $logic_n 1] \
    [list logic_p $logic_p -1] \
    [list units_a $units_a 1] \
    [list units_b $units_b 1] \
    [list units_c $units_c 1]]

# ---------------------------------------------------------------------------
# Resistor tiers: the RS, RC and RX units with a dummy at each end, then the monitor
# strings and RQ, then RK and RPD

set wide_strings [dict create \
    S [list {NS rs1 rs2 rs3 rs4 VSS} [lrepeat 5 68]] \
    C [list {VC rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 rc9 rc10 rc11 VN} [lrepeat 12 68]] \
    X [list {NX rx1 rx2 rx3 rx4 rx5 rx6 rx7 rx8 rx9 VSS} [lrepeat 10 68]]]
set wide_pattern {D C X S C X C X C S C X X C S C X X C S C X C X C S X C D}
set wide_units [string_units $wide_pattern $wide_strings]
set wide_pitch 2.5

set tier2 [concat \
    [list {XRDA VSS VSS 164 2}] \
    [string_snakes XRV {DTOP rv1 rv2 rv3 rv4 rv5 VDIV rv7 rv8 rv9 rv10 NB} 164 2] \
    [string_snakes XRR {VREF rr1 rr2 rr3 rr4 VRD rr6 rr7 rr8 rr9 rr10 rr11 NR} 164 2] \
    [list {XRDB VSS VSS 164 2}] \
    [string_snakes XRQ {S2 rq1 NQ} 1000 12]]
set tier3 [concat \
    [string_snakes XRK {K2 rk1 VN} 1000 14] \
    [string_snakes XRPD {D rpd1 rpd2 rpd3 VSS} 1000 14]]

# ---------------------------------------------------------------------------
# Side columns: every port, and every net that more than one channel holds

set ports {VDD VSS EN VREF BIAS_OK IB_SRC IB_GATE IB_SUM IB_CMP IE_PNP}

# channel terms at a trial place, only to count the channels of each net: {rows arrays}
proc probe_terms {} {
    set rows {}
    foreach r $::rows {
        lassign $r name fingers sddir
        lassign [row_x $fingers 0] xs
        lassign [row_terms $fingers $xs 0 $sddir 0] sd gate
        lappend rows $sd $gate
    }
    set arrays {}
    set bottom {}
    set top {}
    foreach u $::wide_units {
        lappend bottom [list [lindex $u 0] 0 0 m1]
        lappend top [list [lindex $u 1] 0 0 m1]
    }
    lappend arrays $bottom $top
    foreach tier [list $::tier2 $::tier3] {
        set terms {}
        foreach u $tier {lappend terms [list [lindex $u 1] 0 0 m1] [list [lindex $u 2] 0 0 m1]}
        lappend arrays $terms
    }
    lappend arrays {{NB 0 0 m1}}
    return [list $rows $arrays]
}

# Column order. On a supply ramp the loop nodes (VN, VC, NS, X, K2, NX) turn a few nA of
# displacement current, or a fF from a logic edge, into percent of the output, so each of them
# has a grounded shield column (a bar in the list) on either side. VP follows VDD, so it sits
# between DD and KD, which are high once the bias is up, close to the rows. The order of the
# columns is also the order of the tracks in every channel. The nets that reach the resistor
# tiers come first, so the tiers can sit over the other columns, which end below them.
set order {VREF VRD NR NB VDIV S2 NQ DTOP D VSS NX | NS | VC | VN | K2 | X |
    IB_SRC IB_GATE IB_SUM IB_CMP IE_PNP NBC TAIL C2 C1 OKA OKB DB KB ENB
    VDD DD VP KD DH EN BIAS_OK}
lassign [probe_terms] row_channels_probe array_channels_probe
set seen [dict create]
set in_arrays {}
foreach terms [concat $row_channels_probe $array_channels_probe] {
    foreach net [nets_of $terms] {dict incr seen $net}
}
foreach terms $array_channels_probe {
    foreach net [nets_of $terms] {lappend in_arrays $net}
}
set column_nets {}
dict for {net count} $seen {
    if {$count > 1 || $net in $ports} {lappend column_nets $net}
}
foreach net $column_nets {
    if {$net ni $order} {lappend order $net}
}

# slots left to right: a net with a column, or a shield between two of them
set slots {}
foreach item $order {
    if {$item eq "|" || $item in $column_nets} {lappend slots $item}
}
set left_col [dict create]
set shields {}
set slot_of [dict create]
set outer 0
set i 0
foreach item $slots {
    set x [expr {0.5 + $i * 1.0}]
    if {$item eq "|"} {
        set item VSS.[expr {[llength $shields] + 1}]
        lappend shields [list $x [lindex $slots [expr {$i - 1}]] [lindex $slots [expr {$i + 1}]]]
    } elseif {$item in $in_arrays} {
        set outer [expr {$i + 1}]
    }
    dict set left_col $item $x
    dict set slot_of $item $i
    incr i
}
set x0 [expr {[llength $slots] * 1.0 + 1.5}]

# A channel that holds a loop node next to another net (in column order) also gets the shield
# between them: a VSS track tied to the ring where the channel ends on the right. VP gets none,
# since a grounded neighbour is just what it must not see.
set loop_nets {NX NS VC VN K2 X}
proc with_shields {terms xend y0} {
    set present {}
    foreach net [nets_of $terms] {
        if {[dict exists $::slot_of $net]} {lappend present [list $net [dict get $::slot_of $net]]}
    }
    set present [lsort -integer -index 1 $present]
    for {set k 1} {$k < [llength $present]} {incr k} {
        lassign [lindex $present [expr {$k - 1}]] a sa
        lassign [lindex $present $k] b sb
        if {$a ni $::loop_nets && $b ni $::loop_nets} continue
        if {"VP" in [list $a $b]} continue
        for {set j [expr {$sa + 1}]} {$j < $sb} {incr j} {
            set name [lindex [dict keys $::slot_of] $j]
            if {[string match VSS.* $name]} {lappend terms [list $name $xend $y0 m1]; break}
        }
    }
    return $terms
}
set array_x0 [expr {$outer * 1.0 + 1.5}]
set ring_x1 [expr {$x0 - 1.0}]

# ---------------------------------------------------------------------------
# Vertical stack of the rows: the pair rows in one p ring, the logic nmos in a second,
# the pmos rows in one n-well

set nmos_rows {dummy_low pair_1 pair_2 pair_3 dummy_high replica logic_n}
set xl 0.0
foreach r $rows {
    lassign $r name fingers sddir
    lassign [row_x $fingers $x0] xs end
    set row_xs($name) $xs
    set xl [expr {max($xl, $end)}]
    lassign [row_terms $fingers $xs 0 $sddir 0] sd gate
    if {$name in $nmos_rows} {
        set sd [with_shields $sd 1000 0]
        set gate [with_shields $gate 1000 0]
    }
    if {$sddir > 0} {set below $gate; set above $sd} else {set below $sd; set above $gate}
    set bands($name) [list [band [track_count $below]] [band [track_count $above]]]
}

# gap below each row beyond its channel: ring sides and the well edge
set gaps [dict create dummy_low 0.6 logic_n 2.4 logic_p 2.4]
set ends [dict create replica 0.6 logic_n 0.6]

set y 0.0
foreach r $rows {
    lassign $r name fingers sddir
    set h [half_height $fingers]
    lassign $bands($name) below above
    set gap [expr {[dict exists $gaps $name] ? [dict get $gaps $name] : 0.0}]
    set cy [expr {$y + $gap + $below + $h}]
    set row($name) [list $cy $h $below $above]
    set y [expr {$cy + $h + $above}]
    if {[dict exists $ends $name]} {set y [expr {$y + [dict get $ends $name]}]}
}

proc row_bottom {name} {
    lassign $::row($name) cy h below
    expr {$cy - $h - $below - 0.6}
}

proc row_top {name} {
    lassign $::row($name) cy h below above
    expr {$cy + $h + $above + 0.6}
}

set ring_x2 [expr {$xl + 0.2}]
set rings [list [list [row_bottom dummy_low] [row_top replica]] \
    [list [row_bottom logic_n] [row_top logic_n]]]

# In the rows whose gate channel is below, each device gets only its bottom gate contact. The
# top one would sit among the S/D stubs, where on the VP units it couples VP into the output
# drains. Dropping it leaves the generator's lower left where it was. Devices 2 um wide or more
# also get S/D contacts over half their width, which keeps the strips further from the gate
# contact.
proc row_draw_gate_below {fingers xs cy taph} {
    foreach f $fingers cx $xs {
        if {[lindex $f 0] eq "tap"} {
            tap [lindex $f 1] $cx $cy $taph
            continue
        }
        lassign $f kind name w l
        set contacts [expr {$w >= 2 ? 50 : 100}]
        if {$kind eq "p"} {
            place sky130_fd_pr__pfet_01v8 $name $cx $cy [expr {$l/2.0 + 0.47}] [expr {$w/2.0 + 0.5}] \
                w $w l $l nf 1 guard 0 topc 0 diffcov $contacts
        } else {
            place sky130_fd_pr__nfet_01v8 $name $cx $cy [expr {$l/2.0 + 0.29}] [expr {$w/2.0 + 0.44}] \
                w $w l $l nf 1 guard 0 topc 0 diffcov $contacts
        }
    }
}

foreach r $rows {
    lassign $r name fingers sddir
    lassign $row($name) cy h
    if {$sddir > 0} {
        row_draw_gate_below $fingers $row_xs($name) $cy [expr {$h - 0.4}]
    } else {
        row_draw $fingers $row_xs($name) $cy [expr {$h - 0.4}] $sddir
    }
}

lassign $row(logic_p) cyp hp
lassign $row(units_c) cyu hu
set well_x2 0.0
foreach name {logic_p units_a units_b units_c} {
    lassign [row_x [set $name] $x0] xs end
    set well_x2 [expr {max($well_x2, $end + 0.2)}]
}
# The well reaches under the columns from VDD inwards and down over the channel below the logic
# row, so that VP's wiring sees VDD below it rather than the substrate.
set well_x1 [expr {[dict get $left_col VDD] - 0.8}]
lassign $row(logic_p) cyp hp below_p
rect nwell $well_x1 [expr {$cyp - $hp - $below_p}] $well_x2 [expr {$cyu + $hu}]

foreach rr $rings {
    lassign $rr y1 y2
    ring p $ring_x1 $y1 $ring_x2 $y2
}

# channels, each ring strapped into the first VSS track inside it
foreach r $rows {
    lassign $r name fingers sddir
    lassign $row($name) cy h
    lassign [row_terms $fingers $row_xs($name) $cy $sddir $h] sd gate
    if {$name in {dummy_low logic_n}} {
        lappend sd [list VSS $ring_x1 [expr {$cy + $sddir * ($h + 0.3)}] m1]
    }
    if {$name in $nmos_rows} {
        set sd [with_shields $sd $ring_x2 [expr {$cy + $sddir * ($h + 0.3)}]]
        set gate [with_shields $gate $ring_x2 [expr {$cy - $sddir * ($h + 0.3)}]]
    }
    row_channels $name $sd $gate $cy $h $sddir
}

# ---------------------------------------------------------------------------
# Resistor tiers. The wide units and RK/RPD sit side by side above the pmos rows and share
# one channel below them. The monitor strings and RQ sit right of the device rows, with their
# channel below the whole cell, which only the columns of their own nets reach.

set hl [expr {(68 - 0.16) / 2.0}]
set wide_x0 [expr {$array_x0 + 1.5}]
set wide_x2 [expr {$wide_x0 + ([llength $wide_units] - 1) * $wide_pitch + 0.705}]
set tier3_x0 [expr {$wide_x2 + 1.5}]
lassign [res_array XRW $wide_units $wide_x0 0 68 sky130_fd_pr__res_high_po_1p41 1.41 $wide_pitch 0] \
    bottom top
lassign [snake_tier $tier3 $tier3_x0 0 0] tier3_terms tier3_x2
set res_ring_x2 [expr {max($wide_x2, $tier3_x2) + 1.5}]
set bottom [with_shields [concat $bottom $tier3_terms] $res_ring_x2 0]
set top [with_shields $top $res_ring_x2 0]

set res_ring_y1 [expr {[row_top units_c] + 1.5}]
set wide_bot [expr {$res_ring_y1 + 0.6 + [band [track_count $bottom]] + 0.3}]
set wide_top [expr {$wide_bot + 2 * ($hl + 2.16)}]
set tier3_height [snake_finger 1000 14]
set res_ring_y2 [expr {max($wide_top + 0.3 + [band [track_count $top]] + 0.6, \
    $wide_bot + $tier3_height + 1.2)}]

lassign [res_array XRW $wide_units $wide_x0 $wide_bot 68 sky130_fd_pr__res_high_po_1p41 1.41 \
    $wide_pitch] bottom top
lassign [snake_tier $tier3 $tier3_x0 $wide_bot] tier3_terms
lappend bottom [list VSS [expr {$array_x0 - 1.0}] [expr {$wide_bot - 0.3}] m1]
set bottom [with_shields [concat $bottom $tier3_terms] $res_ring_x2 [expr {$wide_bot - 0.3}]]
set top [with_shields $top $res_ring_x2 [expr {$wide_top + 0.3}]]
route_channel wide_bottom $bottom [expr {$wide_bot - 0.3}] -1
route_channel wide_top $top [expr {$wide_top + 0.3}] 1
ring p [expr {$array_x0 - 1.0}] $res_ring_y1 $res_ring_x2 $res_ring_y2

# Tier 2 in its own ring, RH at its right end with the top head strapped to the ring. Level 0
# of its channel sits below the pair rows' ring.
set tier2_x0 [expr {$ring_x2 + 3.0}]
set tier2_level0 [expr {[row_bottom dummy_low] - 1.2}]
set tier2_bot [expr {$tier2_level0 + 0.3}]
lassign [snake_tier $tier2 $tier2_x0 $tier2_bot] tier2_terms tier2_x2
set rh_x [expr {$tier2_x2 + 0.65 + 0.175}]
set rh_l 4.0
set rh_hl [expr {($rh_l - 0.16) / 2.0}]
set rh_cy [expr {$tier2_bot + $rh_hl + 2.16}]
res sky130_fd_pr__res_high_po_0p35 0.35 XRH $rh_l $rh_x $rh_cy
lappend tier2_terms [list NB $rh_x [expr {$rh_cy - $rh_hl - 1.1}] m1]
set tier2_levels [route_channel tier2 $tier2_terms $tier2_level0 -1]

set tier2_ring_x1 [expr {$tier2_x0 - 1.0}]
set tier2_ring_x2 [expr {$rh_x + 1.5}]
set tier2_ring_y1 [expr {$tier2_level0 - [reach $tier2_levels] - 0.9}]
set tier2_ring_y2 [expr {$tier2_bot + [snake_finger 164 2] + 1.2}]
ring p $tier2_ring_x1 $tier2_ring_y1 $tier2_ring_x2 $tier2_ring_y2
tie_ring $tier2_ring_x1 VSS $tier2_ring_y1 $tier2_ring_y2
set rh_top [expr {$rh_cy + $rh_hl + 1.1}]
rect metal1 [expr {$rh_x - 0.16}] [expr {$rh_top - 0.16}] $tier2_ring_x2 [expr {$rh_top + 0.16}]

columns

# Shield columns run the height of their two neighbours and drop onto every VSS track that
# passes under them.
proc exit_ys {net} {lmap p [dict get $::exits $net] {lindex $p 1}}
foreach shield $shields {
    lassign $shield x left right
    set ys [concat [exit_ys $left] [exit_ys $right]]
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    rect metal3 [expr {$x - 0.2}] $lo [expr {$x + 0.2}] $hi
    foreach t $::tracks {
        lassign $t channel net a b y
        if {$net eq "VSS" && $a < $x && $x < $b && $y > $lo && $y < $hi} {via2 $x $y}
    }
}

# Ramp compensation cap
# XCRAMP sits in the empty corner right of the pair rows. Its bottom plate (X) hangs off the end
# of X's track in the first pair channel, and its top plate reaches VDD's pin run in metal4
# along the bottom side of the pair ring, away from X's tracks.
set cap_side 2.5
lassign [lindex [lsearch -all -inline -index 1 $::tracks X] 0] channel net track_a track_b track_y
set cap_x [expr {$track_b + 6.0 + $cap_side/2.0 + 0.93}]
set cap_y [expr {$track_y + $cap_side/2.0}]
mim XCRAMP $cap_side $cap_side $cap_x $cap_y
via2 $track_b $track_y
rect metal3 $track_b [expr {$track_y - 0.2}] [expr {$cap_x - $cap_side/2.0 - 0.93}] [expr {$track_y + 0.2}]

# the generator puts the capm square 0.73 left of the cell's centre
set top_x [expr {$cap_x - 0.73}]
set vdd_col [dict get $left_col VDD]
set tie_y [row_bottom dummy_low]
rect metal4 [expr {$top_x - 0.3}] [expr {$tie_y - 0.3}] [expr {$top_x + 0.3}] $cap_y
rect metal4 $vdd_col [expr {$tie_y - 0.3}] [expr {$top_x + 0.3}] [expr {$tie_y + 0.3}]
via3 $vdd_col $tie_y

# ---------------------------------------------------------------------------
# Pins in the schematic's port order

# BIAS_OK leaves on the east side from its own track, the last column, because a south run
# would cross the pair's channels, where one of its edges puts a spike of several percent on NS.
boundary 1.0
foreach name $ports {
    lassign [column_foot $name] x y
    if {$name eq "BIAS_OK"} {
        edge_pin $name e $x $y
    } else {
        edge_pin $name s $x $y 0.6
    }
}

finish bias_gen
