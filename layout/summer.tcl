# summer: Miller summing amplifier with its gain strings, drawn with the kit's generators
# Coordinates are in um. Wiring: vertical metal1 stubs into horizontal metal2 tracks in the
# channels between rows, metal3 columns at the sides join a net's tracks across channels.

drc off
load summer
snap internal

# paint helpers
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {pad metal1 $x $y 0.16; pad metal2 $x $y 0.16; pad via1 $x $y 0.13}
proc via2 {x y} {pad metal2 $x $y 0.19; pad metal3 $x $y 0.19; pad via2 $x $y 0.14}
proc via3 {x y} {pad metal3 $x $y 0.2; pad metal4 $x $y 0.2; pad via3 $x $y 0.16}

# The generators place a cell with its bounding box's lower left at the box, so each
# device is placed from its centre less the half extent of that box.
proc place {device name cx cy hx hy args} {
    box [expr {$cx - $hx}]um [expr {$cy - $hy}]um [expr {$cx - $hx}]um [expr {$cy - $hy}]um
    eval [list magic::gencell sky130::$device $name] $args
}

proc nfet {name w l cx cy} {
    place sky130_fd_pr__nfet_01v8 $name $cx $cy [expr {$l/2.0 + 0.29}] [expr {$w/2.0 + 0.44}] \
        w $w l $l nf 1 guard 0
}

proc pfet {name w l cx cy} {
    place sky130_fd_pr__pfet_01v8 $name $cx $cy [expr {$l/2.0 + 0.47}] [expr {$w/2.0 + 0.5}] \
        w $w l $l nf 1 guard 0
}

proc res {device w name l cx cy} {
    place $device $name $cx $cy [expr {$w/2.0}] [expr {($l - 0.16)/2.0 + 2.16}] l $l guard 0
}

proc mim {name w l cx cy} {
    place sky130_fd_pr__cap_mim_m3_1 $name $cx $cy [expr {$w/2.0 + 0.93}] [expr {$l/2.0 + 0.2}] \
        w $w l $l wmax 31 lmax 31
}

# substrate or well tap column, contacts up to metal1
proc tap {kind x cy h} {
    if {$kind eq "n"} {set diff nsd; set cont nsc} else {set diff psd; set cont psc}
    rect $diff [expr {$x - 0.3}] [expr {$cy - $h}] [expr {$x + 0.3}] [expr {$cy + $h}]
    rect $cont [expr {$x - 0.17}] [expr {$cy - $h + 0.13}] [expr {$x + 0.17}] [expr {$cy + $h - 0.13}]
    rect locali [expr {$x - 0.25}] [expr {$cy - $h + 0.05}] [expr {$x + 0.25}] [expr {$cy + $h - 0.05}]
    rect viali [expr {$x - 0.17}] [expr {$cy - $h + 0.13}] [expr {$x + 0.17}] [expr {$cy + $h - 0.13}]
    rect metal1 [expr {$x - 0.2}] [expr {$cy - $h + 0.05}] [expr {$x + 0.2}] [expr {$cy + $h - 0.05}]
}

# ---------------------------------------------------------------------------
# Channels. A terminal is {net x ystart kind}: kind m1 is a metal1 stub ending on
# a via1, kind m3 a metal3 stub ending on a via2. Nets share a track level where
# their spans leave room, and every level is one metal2 track pitch.

set pitch 0.6
set ::exits [dict create]
set ::tracks {}

proc levels {terms exits} {
    set spans [dict create]
    foreach t $terms {
        lassign $t net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    foreach {net x} $exits {
        if {![dict exists $spans $net]} continue
        lassign [dict get $spans $net] a b
        dict set spans $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    }
    set order [lsort -real -index 1 [lmap {n s} $spans {list $n [lindex $s 0] [lindex $s 1]}]]
    set ends {}
    set level [dict create]
    foreach item $order {
        lassign $item net a b
        set placed -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + 0.8 < $a} {set placed $i; break}
        }
        if {$placed < 0} {lappend ends $b; set placed [expr {[llength $ends] - 1}]} \
            else {lset ends $placed $b}
        dict set level $net [list $placed $a $b]
    }
    return [list [llength $ends] $level]
}

# draw a channel whose level 0 sits at y0, levels stepping by dir (1 up, -1 down)
proc channel {name terms exits y0 dir} {
    lassign [levels $terms $exits] count level
    set ys [dict create]
    dict for {net info} $level {
        lassign $info i a b
        set y [expr {$y0 + $dir * $i * $::pitch}]
        dict set ys $net $y
        rect metal2 [expr {$a - 0.16}] [expr {$y - 0.16}] [expr {$b + 0.16}] [expr {$y + 0.16}]
        lappend ::tracks [list $name $net $a $b $y]
    }
    foreach t $terms {
        lassign $t net x ystart kind
        set y [dict get $ys $net]
        if {$kind eq "m3"} {
            rect metal3 [expr {$x - 0.2}] $ystart [expr {$x + 0.2}] $y
            via2 $x $y
        } else {
            set over [expr {$y > $ystart ? 0.16 : -0.16}]
            rect metal1 [expr {$x - 0.16}] $ystart [expr {$x + 0.16}] [expr {$y + $over}]
            via1 $x $y
        }
    }
    foreach {net x} $exits {
        if {![dict exists $ys $net]} continue
        set y [dict get $ys $net]
        via2 $x $y
        dict lappend ::exits $net [list $x $y]
    }
    return $count
}

proc band {count} {expr {$count * $::pitch}}

# ---------------------------------------------------------------------------
# Rows of single-finger devices. A finger is {kind name w l left right gate}, or
# {tap n|p net}. S/D stubs leave on one side of the row and gate stubs on the other.

proc finger_width {f} {
    if {[lindex $f 0] eq "tap"} {return 0.6}
    return [lindex $f 3]
}

proc row_x {fingers x0} {
    set xs {}
    set x $x0
    foreach f $fingers {
        set w [finger_width $f]
        if {[lindex $f 0] eq "tap"} {
            lappend xs [expr {$x + 0.3}]
            set x [expr {$x + 1.6}]
        } else {
            lappend xs [expr {$x + $w/2.0 + 0.8}]
            set x [expr {$x + $w + 1.6}]
        }
    }
    return [list $xs $x]
}

# terminals of a row: returns {sdterms gateterms}; sddir is the side of the S/D stubs
proc row_terms {fingers xs cy sddir taph} {
    set sd {}
    set gt {}
    foreach f $fingers cx $xs {
        if {[lindex $f 0] eq "tap"} {
            lappend sd [list [lindex $f 2] $cx $cy m1]
            continue
        }
        lassign $f kind name w l left right gate
        set off [stub_offset $l]
        lappend sd [list $left [expr {$cx - $off}] $cy m1]
        lappend sd [list $right [expr {$cx + $off}] $cy m1]
        lappend gt [list $gate $cx [expr {$cy - $sddir * [gate_pad $kind $w]}] m1]
    }
    return [list $sd $gt]
}

# distance from a device's centre to the middle of its gate contacts, either side
proc gate_pad {kind w} {
    expr {$w/2.0 + ($kind eq "p" ? 0.32 : 0.275)}
}

# S/D stubs sit outward of the strips so that they clear the gate contact on their
# side. A short gate has a contact wider than itself, which pushes the stub out.
proc stub_offset {l} {
    expr {max($l/2.0 + 0.2, 0.305) + 0.16}
}

proc row_draw {fingers xs cy taph sddir} {
    foreach f $fingers cx $xs {
        if {[lindex $f 0] eq "tap"} {
            tap [lindex $f 1] $cx $cy $taph
            continue
        }
        lassign $f kind name w l
        if {$kind eq "p"} {pfet $name $w $l $cx $cy} else {nfet $name $w $l $cx $cy}

        # the unused gate contact of a short gate is under the metal1 minimum area
        if {$l < 0.5} {
            set yp [expr {$cy + $sddir * [gate_pad $kind $w]}]
            rect metal1 [expr {$cx - 0.145}] [expr {$yp - 0.115}] [expr {$cx + 0.145}] \
                [expr {$yp + $sddir * 0.3}]
        }
    }
}

# ---------------------------------------------------------------------------
# Resistor arrays. Unit k of a string joins node k-1 to node k; even nodes are at
# the bottom heads and odd nodes at the top heads, so every string of an even
# number of units starts and ends at the bottom.

proc string_units {pattern strings} {
    set used [dict create]
    set units {}
    foreach s $pattern {
        if {$s eq "D"} {lappend units {VSS VSS dummy}; continue}
        set k [expr {[dict exists $used $s] ? [dict get $used $s] + 1 : 1}]
        dict set used $s $k
        lassign [dict get $strings $s] nodes lengths
        set a [lindex $nodes [expr {$k - 1}]]
        set b [lindex $nodes $k]
        set l [lindex $lengths [expr {$k - 1}]]
        if {$k % 2 == 1} {lappend units [list $a $b $l]} else {lappend units [list $b $a $l]}
    }
    return $units
}

# place the units with their bottom heads in line; returns {bottom top} terminals
proc res_array {prefix units x0 ybot dummyl} {
    set bottom {}
    set top {}
    set i 0
    foreach u $units {
        lassign $u nb nt l
        if {$l eq "dummy"} {set l $dummyl}
        set x [expr {$x0 + $i * 1.0}]
        set hl [expr {($l - 0.16)/2.0}]
        set cy [expr {$ybot + $hl + 2.16}]
        res sky130_fd_pr__res_high_po_0p35 0.35 ${prefix}$i $l $x $cy
        lappend bottom [list $nb $x [expr {$cy - $hl - 1.1}] m1]
        lappend top [list $nt $x [expr {$cy + $hl + 1.1}] m1]
        incr i
    }
    return [list $bottom $top]
}

# ---------------------------------------------------------------------------
# Side columns. Left: nets that join channels of the left stack. Right: the summing
# node, its switch ends and a second VSS, next to the trim array.

set left_nets {VSS VDD IB VCM TIE tieb VOUT d1 x}
set right_nets {g_end t_end gc_end tc_end f_end sum VSS}
set left_col [dict create]
set i 0
foreach n $left_nets {dict set left_col $n [expr {0.5 + $i * 1.0}]; incr i}
set x0 [expr {[llength $left_nets] * 1.0 + 1.5}]

proc exits_for {nets} {
    set e {}
    foreach n $nets {
        if {[dict exists $::left_col $n]} {lappend e $n [dict get $::left_col $n]}
        if {[dict exists $::right_col $n]} {lappend e $n [dict get $::right_col $n]}
    }
    return $e
}

# ---------------------------------------------------------------------------
# Device rows

# pfet row: input loads in ABBA with dummies, second stage, TIE inverter pmos
set prow {
    {tap n VDD}
    {p XMDP1 12 4 VDD VDD VDD}
    {p XM3a 12 4 VDD d1 d1}
    {p XM4a 12 4 x VDD d1}
    {tap n VDD}
    {p XM4b 12 4 VDD x d1}
    {p XM3b 12 4 d1 VDD d1}
    {p XMDP2 12 4 VDD VDD VDD}
    {tap n VDD}
    {p XM6a 12 1 VDD VOUT x}
    {p XM6b 12 1 VOUT VDD x}
    {p XMIP 1 0.15 VDD tieb TIE}
}

# nmos row: output sink, bias, tail, then the input pair in ABBA with dummies
set nrow {
    {tap p VSS}
    {n XMSa 16 2 VSS VOUT IB}
    {n XMSb 16 2 VOUT VSS IB}
    {n XMSc 16 2 VSS VOUT IB}
    {n XMSd 16 2 VOUT VSS IB}
    {tap p VSS}
    {n XMB 8 2 VSS IB IB}
    {n XMTa 12 2 VSS tail IB}
    {n XMTb 12 2 tail VSS IB}
    {tap p VSS}
    {n XMDN1 12 2 VSS VSS VSS}
    {n XM1a 12 2 d1 tail sum}
    {n XM2a 12 2 tail x VCM}
    {n XM2b 12 2 x tail VCM}
    {n XM1b 12 2 tail d1 sum}
    {n XMDN2 12 2 VSS VSS VSS}
    {tap p VSS}
}

# changeover and Rf switches, all with the summing node on the left, then the TIE nmos
set srow {
    {tap p VSS}
    {n XMIN 0.5 0.15 VSS tieb TIE}
    {n XSG 5 1 sum g_end tieb}
    {n XST 5 1 sum t_end tieb}
    {n XSGC 5 1 sum gc_end TIE}
    {n XSTC 5 1 sum tc_end TIE}
    {n XSF 5 1 sum f_end VDD}
    {tap p VSS}
}

lassign [row_x $prow $x0] pxs pend
lassign [row_x $nrow $x0] nxs nend
set xl [expr {max($pend, $nend)}]

# switch row ends with the nmos row, next to the right columns
lassign [row_x $srow 0] sxs0 swidth

# array 1: gain strings interdigitated, a dummy at each end
set r50 [lrepeat 8 49.29]
set gain_strings [dict create \
    F  [list {VOUT f1 f2 f3 f4 f5 f6 f7 f_end} $r50] \
    G  [list {VG g1 g2 g3 g4 g5 g6 g7 g_end} $r50] \
    T  [list {VT t1 t2 t3 t4 t5 t_end} [lrepeat 6 47.6]] \
    GC [list {VCM gc1 gc2 gc3 gc4 gc5 gc6 gc7 gc_end} $r50] \
    TC [list {VCM tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc_end} $r50]]
set pattern1 {D}
foreach k {1 2 3 4 5 6} {lappend pattern1 F G GC TC T}
foreach k {1 2} {lappend pattern1 F G GC TC}
lappend pattern1 D
set units1 [string_units $pattern1 $gain_strings]
set xl [expr {max($xl, $x0 + [llength $units1] * 1.0 + 1.0)}]
set right_col [dict create]
set i 0
foreach n $right_nets {dict set right_col $n [expr {$xl + 1.0 + $i * 1.0}]; incr i}
set a2x0 [expr {$xl + 1.0 + [llength $right_nets] * 1.0 + 1.0}]
set sxs [lmap x $sxs0 {expr {$x + $xl - $swidth}}]
set a1x0 [expr {$xl - [llength $units1] * 1.0 + 0.5}]

# array 2: trim and TC strings, Rtrim's short unit at the summing-node end
set trim_strings [dict create \
    M [list {VTRIM m1 m2 m3 m4 m5 m6 m7 sum} [concat [lrepeat 7 200] 49.29]] \
    C [list {VTC c1 c2 c3 c4 c5 c6 c7 sum} [lrepeat 8 200]]]
set pattern2 {D C M C M C M C M C M C M C M C M D}
set units2 [string_units $pattern2 $trim_strings]

# ---------------------------------------------------------------------------
# Vertical stack, bottom up: pfet gates, pfet row, pfet S/D, nmos S/D, nmos row,
# nmos gates, switch S/D, switch row, switch gates, array 1 bottom, array 1, array 1
# top, capacitor channel, capacitors.

set hp 6.9
set hn 8.9
set hs 3.4
set h1 [expr {(49.29 - 0.16)/2.0 + 2.16 + 0.3}]

# terminal x only matters for the levels, so count them with a dummy y
lassign [row_terms $prow $pxs 0 1 0] p_sd p_g
lassign [row_terms $nrow $nxs 0 -1 0] n_sd n_g
lassign [row_terms $srow $sxs 0 -1 0] s_sd s_g

proc nets_of {terms} {lsort -unique [lmap t $terms {lindex $t 0}]}

set y 0.0
set c0 [lindex [levels $p_g [exits_for [nets_of $p_g]]] 0]
set py [expr {$y + [band $c0] + $hp}]
set c1a [lindex [levels $p_sd [exits_for [nets_of $p_sd]]] 0]
set c1b [lindex [levels $n_sd [exits_for [nets_of $n_sd]]] 0]
set ny [expr {$py + $hp + [band $c1a] + [band $c1b] + $hn}]
set c2a [lindex [levels $n_g [exits_for [nets_of $n_g]]] 0]
set c2b [lindex [levels $s_sd [exits_for [nets_of $s_sd]]] 0]
set sy [expr {$ny + $hn + [band $c2a] + [band $c2b] + $hs}]
set c3a [lindex [levels $s_g [exits_for [nets_of $s_g]]] 0]

# array 1 terminals at a trial height for the level count
set probe [list]
set i 0
foreach u $units1 {
    lappend probe [list [lindex $u 0] [expr {$a1x0 + $i}] 0 m1] 
    incr i
}
set c3b [lindex [levels $probe [exits_for [nets_of $probe]]] 0]
set a1bot [expr {$sy + $hs + [band $c3a] + [band $c3b] + 0.3}]

# draw the rows
row_draw $prow $pxs $py 6.0 1
row_draw $nrow $nxs $ny 6.0 -1
row_draw $srow $sxs $sy 2.0 -1

# n-well over the pfet row and its tap
rect nwell [expr {$x0 - 0.8}] [expr {$py - 6.9}] [expr {$pend + 0.2}] [expr {$py + 6.9}]

lassign [row_terms $prow $pxs $py 1 6.0] p_sd p_g
lassign [row_terms $nrow $nxs $ny -1 6.0] n_sd n_g
lassign [row_terms $srow $sxs $sy -1 2.0] s_sd s_g

channel ch0 $p_g [exits_for [nets_of $p_g]] [expr {$py - $hp - 0.3}] -1
channel ch1a $p_sd [exits_for [nets_of $p_sd]] [expr {$py + $hp + 0.3}] 1
channel ch1b $n_sd [exits_for [nets_of $n_sd]] [expr {$ny - $hn - 0.3}] -1
channel ch2a $n_g [exits_for [nets_of $n_g]] [expr {$ny + $hn + 0.3}] 1
channel ch2b $s_sd [exits_for [nets_of $s_sd]] [expr {$sy - $hs - 0.3}] -1
channel ch3a $s_g [exits_for [nets_of $s_g]] [expr {$sy + $hs + 0.3}] 1

# array 1 and its channels
lassign [res_array RA $units1 $a1x0 $a1bot 49.29] a1_bottom a1_top
channel ch3b $a1_bottom [exits_for [nets_of $a1_bottom]] [expr {$a1bot - 0.3}] -1
set a1top [expr {$a1bot + 2 * ((49.29 - 0.16)/2.0 + 2.16)}]
set c4 [channel ch4 $a1_top [exits_for [nets_of $a1_top]] [expr {$a1top + 0.3}] 1]

# Array 2 sits beside the stack with its bottom heads just above the switch gates, so
# its bottom channel lies level with the switch row, where no left track reaches the
# right columns.
set a2bot [expr {$sy + $hs + [band $c3a]}]
lassign [res_array RB $units2 $a2x0 $a2bot 200] a2_bottom a2_top
set a2_bottom [lmap t $a2_bottom {lreplace $t 2 2 [expr {$a2bot + 1.06}]}]
set a2_exits [list sum [dict get $right_col sum] VSS [dict get $right_col VSS]]
channel cb2 $a2_bottom $a2_exits [expr {$a2bot - 0.3}] -1
set a2top [expr {$a2bot + 2 * ((200 - 0.16)/2.0 + 2.16)}]
channel ct2 $a2_top $a2_exits [expr {$a2top + 0.3}] 1

# ---------------------------------------------------------------------------
# Capacitors: Miller cap with its nulling resistor at the left, lead cap at the right

set cc_w 31.0
set cl_w 6.5
set zl 22.0
set zhl [expr {($zl - 0.16)/2.0}]
set cchan_y [expr {$a1top + 0.3 + [band $c4] + 0.3}]
set ctx [lmap {n x} [exits_for {x VOUT f_end}] {list $n $x}]

# trial terminals for the level count of the capacitor channel
set rzx [expr {$x0 + 1.0}]
set ccx [expr {$rzx + 2.5 + $cc_w/2.0 + 0.93}]
set clx [expr {$ccx + $cc_w/2.0 + 0.93 + 2.0 + $cl_w/2.0 + 0.93}]
set cterms [list \
    [list x $rzx 0 m1] \
    [list VOUT [expr {$ccx + $cc_w/2.0 + 0.67}] 0 m3] \
    [list VOUT [expr {$clx - 1.0}] 0 m3] \
    [list f_end [expr {$clx + $cl_w/2.0 + 0.67}] 0 m3]]
set cc_count [lindex [levels $cterms [exits_for {x VOUT f_end}]] 0]
set capbot [expr {$cchan_y + [band $cc_count] + 0.3}]

# The lowest thing in the row is the via3 under each cap, kept 1.8 below its plate
# for the spacing of metal3 to a bottom plate.
set ccy [expr {$capbot + 2.1 + $cc_w/2.0 + 0.2}]
set cly [expr {$capbot + 2.1 + $cl_w/2.0 + 0.2}]
set rzy [expr {$capbot + 0.3 + $zhl + 2.16}]
mim XCC $cc_w $cc_w $ccx $ccy
mim XCL $cl_w $cl_w $clx $cly
res sky130_fd_pr__res_high_po_0p69 0.69 XRZ $zl $rzx $rzy

# Miller cap plates: top is cz (from the resistor's top head), bottom strip is VOUT
set rz_top [expr {$rzy + $zhl + 1.1}]
via1 $rzx $rz_top
via2 $rzx $rz_top
via3 $rzx $rz_top
pad metal3 $rzx $rz_top 0.25
rect metal4 [expr {$rzx - 0.25}] [expr {$rz_top - 0.25}] [expr {$ccx - $cc_w/2.0}] [expr {$rz_top + 0.25}]
rect metal4 [expr {$ccx - $cc_w/2.0 - 0.6}] [expr {$rz_top - 1.0}] [expr {$ccx - $cc_w/2.0 + 1.0}] [expr {$rz_top + 1.0}]

proc plate_down {x ytop ycap} {
    set yv [expr {$ycap - 1.8}]
    rect metal4 [expr {$x - 0.24}] $ytop [expr {$x + 0.24}] [expr {$yv - 0.25}]
    via3 $x $yv
    return $yv
}

set ccb [expr {$ccx + $cc_w/2.0 + 0.67}]
set yv_cc [plate_down $ccb [expr {$ccy - $cc_w/2.0 + 1.0}] [expr {$ccy - $cc_w/2.0 - 0.2}]]
set clt [expr {$clx - 1.0}]
set yv_clt [plate_down $clt $cly [expr {$cly - $cl_w/2.0 - 0.2}]]
set clb [expr {$clx + $cl_w/2.0 + 0.67}]
set yv_clb [plate_down $clb [expr {$cly - $cl_w/2.0 + 1.0}] [expr {$cly - $cl_w/2.0 - 0.2}]]

set cterms [list \
    [list x $rzx [expr {$rzy - $zhl - 1.1}] m1] \
    [list VOUT $ccb $yv_cc m3] \
    [list VOUT $clt $yv_clt m3] \
    [list f_end $clb $yv_clb m3]]
channel cc $cterms [exits_for {x VOUT f_end}] [expr {$capbot - 0.3}] -1

# ---------------------------------------------------------------------------
# metal3 columns over each net's tracks

dict for {net points} $::exits {
    set byx [dict create]
    foreach p $points {dict lappend byx [lindex $p 0] [lindex $p 1]}
    dict for {x ys} $byx {
        if {[llength $ys] < 2} continue
        set lo [tcl::mathfunc::min {*}$ys]
        set hi [tcl::mathfunc::max {*}$ys]
        rect metal3 [expr {$x - 0.2}] [expr {$lo - 0.25}] [expr {$x + 0.2}] [expr {$hi + 0.25}]
    }
}


# ---------------------------------------------------------------------------
# Ports, in the schematic's order, on the metal3 columns or metal2 tracks

proc port_on_column {name} {
    set p [lindex [dict get $::exits $name] 0]
    lassign $p x y
    box [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    label $name c metal3
}

proc port_on_track {name} {
    foreach t $::tracks {
        lassign $t ch net a b y
        if {$net eq $name} {
            box [expr {$a - 0.1}]um [expr {$y - 0.1}]um [expr {$a + 0.1}]um [expr {$y + 0.1}]um
            label $name c metal2
            return
        }
    }
    error "no track for port $name"
}

set index 1
foreach name {VDD VSS IB VCM VG VT VTRIM VTC TIE VOUT} {
    if {[dict exists $::exits $name]} {port_on_column $name} else {port_on_track $name}
    port make $index
    incr index
}

# ---------------------------------------------------------------------------
select top cell
drc on
drc check
drc catchup
puts "summer: Magic DRC count [drc list count total]"
box values 0 0 0 0
gds write $env(LAYOUT_GDS)
quit -noprompt
