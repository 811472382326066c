# comparator: preamp quad, load array, mirror-symmetric latch, logic rows and MIM caps
# The cell is drawn about the vertical axis x = 0. neg, db, ob and rst sit on the left,
# their partners pos, da, oa and set at the mirrored places on the right.

drc off
load comparator
snap internal

source [file join [file dirname [info script]] lib.tcl]

# ---------------------------------------------------------------------------
# Device rows, left to right

set logic_n {
    {tap p VSS}
    {n XEN 0.5 0.15 VSS enb EN}
    {n XKN1 0.5 0.15 VSS clke CLK}
    {n XKN2 0.5 0.15 clke VSS enb}
    {n XQN1 0.5 0.15 VSS OUT rst}
    {n XQN2 0.5 0.15 OUT VSS qb}
    {n XQN3 0.5 0.15 VSS OUT enb}
    {n XBN1 0.5 0.15 VSS qb set}
    {n XBN2 0.5 0.15 qb VSS OUT}
    {tap p VSS}
}

set logic_p {
    {tap n VDD}
    {p XEP 1 0.15 VDD enb EN}
    {p XKP1 2 0.15 VDD kn CLK}
    {p XKP2 2 0.15 kn clke enb}
    {p XQP1 3 0.15 VDD q1 rst}
    {p XQP2 3 0.15 q1 q2 qb}
    {p XQP3 3 0.15 q2 OUT enb}
    {p XBP1 2 0.15 VDD b1 set}
    {p XBP2 2 0.15 b1 qb OUT}
    {tap n VDD}
}

# Latch tail split in two so that the row mirrors exactly. Each latch device is two
# half-width fingers, drain left and drain right, so both devices of a matched pair carry
# current in both directions while the row stays a mirror image about the axis.
set latch_n {
    {tap p VSS}
    {n XIBN 0.5 0.15 rst VSS ob}
    {n XLDa 1 0.5 ob db oa}
    {n XLDb 1 0.5 db ob oa}
    {n XLBa 2 1 db ltail neg}
    {n XLBb 2 1 ltail db neg}
    {n XLTa 0.5 0.5 ltail VSS clke}
    {n XLTb 0.5 0.5 VSS ltail clke}
    {n XLAb 2 1 da ltail pos}
    {n XLAa 2 1 ltail da pos}
    {n XLCb 1 0.5 oa da ob}
    {n XLCa 1 0.5 da oa ob}
    {n XIAN 0.5 0.15 VSS set oa}
    {tap p VSS}
}

set latch_p {
    {tap n VDD}
    {p XIBP 1 0.15 VDD rst ob}
    {p XPD 1 0.15 db VDD clke}
    {p XPB 1 0.15 VDD ob clke}
    {p XLFa 1 0.5 ob VDD oa}
    {p XLFb 1 0.5 VDD ob oa}
    {tap n VDD}
    {p XLEb 1 0.5 oa VDD ob}
    {p XLEa 1 0.5 VDD oa ob}
    {p XPA 1 0.15 oa VDD clke}
    {p XPC 1 0.15 VDD da clke}
    {p XIAP 1 0.15 set VDD oa}
    {tap n VDD}
}

# tail mirror: four units of XMB around it
set bias {
    {tap p VSS}
    {n XMD 1 0.5 VSS nbias enb}
    {n XMTa 8 2 VSS ptail nbias}
    {n XMTb 8 2 ptail VSS nbias}
    {n XMB 8 2 VSS IB IB}
    {n XMTc 8 2 VSS ptail nbias}
    {n XMTd 8 2 ptail VSS nbias}
    {n XMG 1 0.5 nbias IB EN}
    {tap p VSS}
}

# preamp quad, ABBA over BAAB, a dummy at each end
set pair_low {
    {tap p VSS}
    {n XDP1 20 2.5 VSS VSS VSS}
    {n XM1a 20 2.5 neg ptail INP}
    {n XM2a 20 2.5 ptail pos INN}
    {n XM2b 20 2.5 pos ptail INN}
    {n XM1b 20 2.5 ptail neg INP}
    {n XDP2 20 2.5 VSS VSS VSS}
    {tap p VSS}
}

set pair_high {
    {tap p VSS}
    {n XDP3 20 2.5 VSS VSS VSS}
    {n XM2c 20 2.5 pos ptail INN}
    {n XM1c 20 2.5 ptail neg INP}
    {n XM1d 20 2.5 neg ptail INP}
    {n XM2d 20 2.5 ptail pos INN}
    {n XDP4 20 2.5 VSS VSS VSS}
    {tap p VSS}
}

# every slot centred on its device, so a mirrored list gives a mirrored row
proc centred {fingers} {
    set total 0.0
    foreach f $fingers {set total [expr {$total + [finger_width $f] + 1.6}]}
    set x [expr {-$total / 2.0}]
    set xs {}
    foreach f $fingers {
        set w [expr {[finger_width $f] + 1.6}]
        lappend xs [expr {$x + $w / 2.0}]
        set x [expr {$x + $w}]
    }
    return [list $xs [expr {$total / 2.0}]]
}

proc with_nets {terms nets} {
    set kept {}
    foreach t $terms {if {[lindex $t 0] in $nets} {lappend kept $t}}
    return $kept
}

proc without_nets {terms nets} {
    set kept {}
    foreach t $terms {if {[lindex $t 0] ni $nets} {lappend kept $t}}
    return $kept
}

proc supply_terms {terms} {with_nets $terms {VDD VSS}}
proc signal_terms {terms} {without_nets $terms {VDD VSS}}

# Mirror-aware track levels, in place of the library's for this cell. The two nets of a
# mirrored pair take one level when their spans clear each other, else adjacent levels,
# so a pair that never crosses the axis gets mirror-image tracks.
set mirror [dict create neg pos db da rst set oa.l ob.r oa.r ob.l INP INN]
for {set k 1} {$k < 10} {incr k} {dict set mirror rn$k rp$k}
dict for {a b} $mirror {dict set mirror $b $a}

proc fits {occupied a b} {
    foreach span $occupied {
        lassign $span c d
        if {!($b + 0.8 < $c || $d + 0.8 < $a)} {return 0}
    }
    return 1
}

proc levels {terms exits} {
    set spans [spans_of $terms $exits]
    set order [lsort -real -index 1 [lmap {n s} $spans {list $n [lindex $s 0] [lindex $s 1]}]]
    set occupied {}
    set level [dict create]
    foreach item $order {
        lassign $item net a b
        if {[dict exists $level $net]} continue
        set mate ""
        if {[dict exists $::mirror $net] && [dict exists $spans [dict get $::mirror $net]]} {
            set mate [dict get $::mirror $net]
            lassign [dict get $spans $mate] c d
            set apart [expr {$b + 0.8 < $c || $d + 0.8 < $a}]
        }
        for {set i 0} {1} {incr i} {
            while {[llength $occupied] < $i + 2} {lappend occupied {}}
            if {![fits [lindex $occupied $i] $a $b]} continue
            if {$mate eq ""} break
            set j [expr {$apart ? $i : $i + 1}]
            set here [expr {$apart ? [concat [lindex $occupied $i] [list [list $a $b]]] : [lindex $occupied $j]}]
            if {[fits $here $c $d]} break
        }
        lset occupied $i [concat [lindex $occupied $i] [list [list $a $b]]]
        dict set level $net [list $i $a $b]
        if {$mate ne ""} {
            lset occupied $j [concat [lindex $occupied $j] [list [list $c $d]]]
            dict set level $mate [list $j $c $d]
        }
    }
    set count 0
    dict for {net info} $level {set count [expr {max($count, [lindex $info 0] + 1)}]}
    return [list $count $level]
}

# the latch outputs run to a column on their own side, as oa.l, oa.r, ob.l and ob.r
proc sided {terms} {
    lmap t $terms {
        lassign $t net x
        if {$net in {oa ob}} {lset t 0 [expr {$x < 0 ? "$net.l" : "$net.r"}]}
        set t
    }
}

proc band_of {terms} {band [track_count $terms]}

# ---------------------------------------------------------------------------
# Side columns, innermost first, with the supply rails outside them. INP and INN sit next to
# neg and pos, each behind a VSS shield column that keeps clke, qb and OUT off them.

set left_nets {neg INP shield db ob.l rst oa.l ptail clke qb CLK EN IB}
set right_nets {pos INN shield da oa.r set ob.r ptail clke OUT enb nbias}

set res_pitch 1.5
set pattern {D A B B A A B B A A B A B B A A B B A A B D}
set inner [expr {max(14.0, [llength $pattern] * $res_pitch / 2.0) + 3.0}]
set left_col [column_xs $left_nets [expr {-$inner}] -1]
set right_col [column_xs $right_nets $inner 1]
set rail_x [expr {$inner + [llength $left_nets] + 0.8}]
dict set left_col VSS [expr {-$rail_x}]

# ---------------------------------------------------------------------------
# Vertical stack, bottom up. Each row has its S/D stubs on side sddir and its gates on the
# other, and extra space above it for a ring side.

set rows [list \
    [list logic_n $logic_n 1 0.0] \
    [list logic_p $logic_p -1 1.6] \
    [list latch_n $latch_n 1 1.8] \
    [list latch_p $latch_p -1 2.6] \
    [list bias $bias 1 0.0] \
    [list pair_low $pair_low -1 0.0] \
    [list pair_high $pair_high 1 1.6]]

set y 0.0
set previous 0.0
foreach r $rows {
    lassign $r name fingers sddir extra
    lassign [centred $fingers] xs half
    set h [half_height $fingers]
    lassign [row_terms $fingers $xs 0 $sddir 0] sd gate
    set sd [sided [signal_terms $sd]]
    set gate [sided $gate]
    if {$sddir > 0} {set below $gate; set above $sd} else {set below $sd; set above $gate}
    set y [expr {$y + $previous + [band_of $below] + $h}]
    set row($name) [list $y $h $half [band_of $below] [band_of $above]]
    set previous [expr {$h + [band_of $above] + $extra}]
}

set straps {}
foreach r $rows {
    lassign $r name fingers sddir
    lassign $row($name) cy h
    lassign [centred $fingers] xs
    row_draw $fingers $xs $cy [expr {$h - 0.4}] $sddir
    lassign [row_terms $fingers $xs $cy $sddir $h] sd gate
    set sd [sided $sd]
    set gate [sided $gate]
    foreach t [supply_terms $sd] {via1 [lindex $t 1] $cy}
    lappend straps [list [lindex [lindex [supply_terms $sd] 0] 0] $cy]
    row_channels $name [signal_terms $sd] $gate $cy $h $sddir
}

# The cross-coupling: oa.l joins oa.r and ob.r joins ob.l between the latch rows. Each
# crosses the axis in a short jog, oa on metal3 and ob on metal1, so the rest of the two
# routes mirror each other.
lassign $row(latch_n) cy h half below above
set y1 [expr {$cy + $h + $above + 0.6}]
set y2 [expr {$y1 + 0.6}]
set jog 1.0
set a_left [dict get $left_col oa.l]
set a_right [dict get $right_col oa.r]
rect metal2 [expr {$a_left - 0.16}] [expr {$y1 - 0.16}] [expr {-$jog + 0.16}] [expr {$y1 + 0.16}]
via2 [expr {-$jog}] $y1
rect metal3 [expr {-$jog - 0.2}] [expr {$y1 - 0.2}] [expr {-$jog + 0.2}] [expr {$y2 + 0.2}]
rect metal3 [expr {-$jog - 0.2}] [expr {$y2 - 0.2}] [expr {$jog + 0.2}] [expr {$y2 + 0.2}]
via2 $jog $y2
rect metal2 [expr {$jog - 0.16}] [expr {$y2 - 0.16}] [expr {$a_right + 0.16}] [expr {$y2 + 0.16}]
rect metal2 [expr {$jog - 0.16}] [expr {$y1 - 0.16}] [expr {-$a_left + 0.16}] [expr {$y1 + 0.16}]
via1 $jog $y1
rect metal1 [expr {$jog - 0.16}] [expr {$y1 - 0.16}] [expr {$jog + 0.16}] [expr {$y2 + 0.16}]
rect metal1 [expr {-$jog - 0.16}] [expr {$y2 - 0.16}] [expr {$jog + 0.16}] [expr {$y2 + 0.16}]
via1 [expr {-$jog}] $y2
rect metal2 [expr {-$a_right - 0.16}] [expr {$y2 - 0.16}] [expr {-$jog + 0.16}] [expr {$y2 + 0.16}]
foreach {net x y} [list oa.l $a_left $y1 oa.r $a_right $y2 ob.r [expr {-$a_left}] $y1 ob.l [expr {-$a_right}] $y2] {
    via2 $x $y
    dict lappend ::exits $net [list $x $y]
}

# n-wells of the pmos rows
foreach name {logic_p latch_p} {
    lassign $row($name) cy h half
    rect nwell [expr {-$half}] [expr {$cy - $h}] $half [expr {$cy + $h}]
}

# ---------------------------------------------------------------------------
# Guard rings, each strapped to the VSS straps of its rows where they cross its sides

proc ring_around {first last} {
    lassign $::row($first) y1 h1 half1 below1
    lassign $::row($last) y2 h2 half2 below2 above2
    set half 0.0
    for {set k [lsearch -index 0 $::rows $first]} {$k <= [lsearch -index 0 $::rows $last]} {incr k} {
        set half [expr {max($half, [lindex $::row([lindex $::rows $k 0]) 2])}]
    }
    set x [expr {$half + 1.2}]
    ring p [expr {-$x}] [expr {$y1 - $h1 - $below1 - 0.6}] $x [expr {$y2 + $h2 + $above2 + 0.6}]
    return $x
}

set latch_ring [ring_around latch_n latch_p]
set pair_ring [ring_around bias pair_high]
foreach s $straps {
    lassign $s net y
    if {$net ne "VSS"} continue
    foreach name {latch_n bias pair_low pair_high} x [list $latch_ring $pair_ring $pair_ring $pair_ring] {
        if {[lindex $row($name) 0] == $y} {via1 [expr {-$x}] $y; via1 $x $y}
    }
}

# ---------------------------------------------------------------------------
# Load array: XRL1 (A) and XRL2 (B) interdigitated, the pattern mirrored with A and B
# exchanged, a dummy at each end. VDD leaves the bottom heads straight down to a strap.

set unit_l 36
set loads [dict create \
    A [list {VDD rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 neg} [lrepeat 10 $unit_l]] \
    B [list {VDD rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 pos} [lrepeat 10 $unit_l]]]
# XRL1 counts its units from the right end and XRL2 from the left, so the two strings are
# mirror images and neg and pos each leave the array on their own side
proc mirrored_units {pattern strings} {
    set from_left [string_units $pattern $strings]
    set from_right [lreverse [string_units [lreverse $pattern] $strings]]
    lmap s $pattern a $from_left b $from_right {expr {$s eq "A" ? $b : $a}}
}
set units [mirrored_units $pattern $loads]

set hl [expr {($unit_l - 0.16) / 2.0}]
set x0 [expr {-([llength $units] - 1) * $res_pitch / 2.0}]
set bottom {}
set top {}
set i 0
foreach u $units {
    lassign $u nb nt
    lappend bottom [list $nb [expr {$x0 + $i * $res_pitch}] 0 m1]
    lappend top [list $nt [expr {$x0 + $i * $res_pitch}] 0 m1]
    incr i
}
lassign $row(pair_high) cy h half below above
set vdd_strap [expr {$cy + $h + $above + 1.6 + 1.2}]
set arr_bot [expr {$vdd_strap + 1.1 + [band_of [without_nets $bottom VDD]] + 0.3}]
set arr_cy [expr {$arr_bot + $hl + 2.16}]

set bottom {}
set top {}
set i 0
foreach u $units {
    lassign $u nb nt
    set x [expr {$x0 + $i * $res_pitch}]
    res sky130_fd_pr__res_high_po_0p69 0.69 XR$i $unit_l $x $arr_cy
    lappend bottom [list $nb $x [expr {$arr_cy - $hl - 1.1}] m1]
    lappend top [list $nt $x [expr {$arr_cy + $hl + 1.1}] m1]
    incr i
}
foreach t [with_nets $bottom VDD] {
    lassign $t net x yh
    rect metal1 [expr {$x - 0.16}] $vdd_strap [expr {$x + 0.16}] $yh
    via1 $x $vdd_strap
}
set bottom [without_nets $bottom VDD]
route_channel loads_bottom $bottom [expr {$arr_bot - 0.3}] -1
set arr_top [expr {$arr_cy + $hl + 2.16}]
set c_top [route_channel loads_top $top [expr {$arr_top + 0.3}] 1]
lappend straps [list VDD $vdd_strap]

# ---------------------------------------------------------------------------
# Capacitors: XCN and XCP mirrored either side of XCI. Each plate comes down on metal4
# to a via3 below its cap, 1.8 under the plate for the metal3 to bottom plate spacing.

set pw 15.8
set iw 31.0
set ci_x 0.73
set cp_x [expr {$ci_x + $iw / 2.0 + 0.93 + 2.0 + $pw / 2.0 + 0.93}]
set caps [list XCN [expr {-$cp_x}] $pw neg 1  XCI $ci_x $iw INN 0  XCP $cp_x $pw pos 0]

set cterms {}
foreach {name cx w net flip} $caps {
    set side [expr {$flip ? -1 : 1}]
    set top_x [expr {$cx - $side * 0.73}]
    set bottom_x [expr {$cx + $side * ($w / 2.0 + 0.67)}]
    lappend cterms [list $net $top_x 0 m3] [list VSS $bottom_x 0 m3]
}
set cchan [expr {$arr_top + 0.3 + [band $c_top] + 0.3}]
set capbot [expr {$cchan + [band_of $cterms] + 0.3}]

set cterms {}
foreach {name cx w net flip} $caps {
    set cy [expr {$capbot + 2.1 + $w / 2.0 + 0.2}]
    mim $name $w $w $cx $cy
    set side 1
    if {$flip} {
        select cell $name
        sideways
        select clear
        set side -1
    }
    set top_x [expr {$cx - $side * 0.73}]
    set bottom_x [expr {$cx + $side * ($w / 2.0 + 0.67)}]
    set yplate [expr {$cy - $w / 2.0 - 0.2}]
    lappend cterms [list $net $top_x [plate_down $top_x $cy $yplate] m3]
    lappend cterms [list VSS $bottom_x [plate_down $bottom_x [expr {$cy - $w / 2.0 + 1.0}] $yplate] m3]
}
route_channel caps $cterms [expr {$capbot - 0.3}] -1

columns

# Shield columns from the lowest strap up to the top of INP and INN, tied to each VSS strap
set shield_top [tcl::mathfunc::max {*}[lmap p [concat [dict get $::exits INP] [dict get $::exits INN]] {lindex $p 1}]]
set shield_bottom [expr {[tcl::mathfunc::min {*}[lmap s $straps {lindex $s 1}]] - 0.5}]
foreach x [list [dict get $left_col shield] [dict get $right_col shield]] {
    rect metal3 [expr {$x - 0.2}] $shield_bottom [expr {$x + 0.2}] [expr {$shield_top + 0.25}]
    foreach s $straps {
        lassign $s net y
        if {$net eq "VSS"} {via2 $x $y}
    }
}

# ---------------------------------------------------------------------------
# Supply rails outside the columns, tied to every strap of their net

set ys [lmap s $straps {lindex $s 1}]
set rail_lo [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
set rail_hi [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
rect metal3 [expr {-$rail_x - 0.8}] $rail_lo [expr {-$rail_x + 0.8}] $rail_hi
rect metal3 [expr {$rail_x - 0.8}] $rail_lo [expr {$rail_x + 0.8}] $rail_hi
foreach s $straps {
    lassign $s net y
    set x [expr {$net eq "VSS" ? -$rail_x : $rail_x}]
    stack $x $y metal2 metal3 1.2 0.8
}

# ---------------------------------------------------------------------------
# Boundary, straps and pins in the schematic's port order

boundary
foreach s $straps {
    lassign $s net y
    strap metal2 [expr {$y - 0.5}] [expr {$y + 0.5}]
}

proc lowest {net} {
    set best {}
    foreach p [dict get $::exits $net] {
        if {$best eq {} || [lindex $p 1] < [lindex $best 1]} {set best $p}
    }
    return $best
}

edge_pin VDD e $rail_x $vdd_strap
edge_pin VSS w [expr {-$rail_x}] [lindex $row(logic_n) 0]
foreach name {IB EN CLK INP INN OUT} {
    lassign [lowest $name] x y
    edge_pin $name s $x $y 0.6
}

finish comparator
