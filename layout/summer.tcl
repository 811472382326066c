# summer: Miller summing amplifier with its gain strings, drawn with the kit's generators
# Coordinates are in um. Wiring: vertical metal1 stubs into horizontal metal2 tracks in the
# channels between rows, metal3 columns at the sides join a net's tracks across channels.

drc off
load summer
snap internal

source [file join [file dirname [info script]] lib.tcl]

# ---------------------------------------------------------------------------
# Side columns. Left: nets that join channels of the left stack. Right: the summing
# node, its switch ends and a second VSS, next to the trim array.

set left_nets {VSS VDD IB VCM TIE tieb VOUT d1 x}
set right_nets {g_end t_end gc_end tc_end f_end sum VSS}
set left_col [column_xs $left_nets 0.5 1.0]
set x0 [expr {[llength $left_nets] * 1.0 + 1.5}]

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
set right_col [column_xs $right_nets [expr {$xl + 1.0}] 1.0]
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

set y 0.0
set c0 [track_count $p_g]
set py [expr {$y + [band $c0] + $hp}]
set c1a [track_count $p_sd]
set c1b [track_count $n_sd]
set ny [expr {$py + $hp + [band $c1a] + [band $c1b] + $hn}]
set c2a [track_count $n_g]
set c2b [track_count $s_sd]
set sy [expr {$ny + $hn + [band $c2a] + [band $c2b] + $hs}]
set c3a [track_count $s_g]

# array 1 terminals at a trial height for the level count
set probe [list]
set i 0
foreach u $units1 {
    lappend probe [list [lindex $u 0] [expr {$a1x0 + $i}] 0 m1] 
    incr i
}
set c3b [track_count $probe]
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

row_channels p $p_sd $p_g $py $hp 1
row_channels n $n_sd $n_g $ny $hn -1
row_channels s $s_sd $s_g $sy $hs -1

# array 1 and its channels
lassign [res_array RA $units1 $a1x0 $a1bot 49.29] a1_bottom a1_top
route_channel ch3b $a1_bottom [expr {$a1bot - 0.3}] -1
set a1top [expr {$a1bot + 2 * ((49.29 - 0.16)/2.0 + 2.16)}]
set c4 [route_channel ch4 $a1_top [expr {$a1top + 0.3}] 1]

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

# metal3 columns over each net's tracks
columns

# ---------------------------------------------------------------------------
# Boundary pins along the south side, in the schematic's order, and supply straps in metal4
# beneath the pin runs. Every pin run goes straight down from its net's lowest metal3 point
# or from its track's first end, and nothing else in the cell is metal3 below those points.

boundary 1.0
lset ::edge 1 [expr {[lindex $::edge 1] - 3.0}]
set south [lindex $::edge 1]
set vss_y [expr {$south + 1.6}]
set vdd_y [expr {$south + 2.8}]
strap metal4 [expr {$vss_y - 0.4}] [expr {$vss_y + 0.4}]
strap metal4 [expr {$vdd_y - 0.4}] [expr {$vdd_y + 0.4}]

foreach name {VDD VSS IB VCM VG VT VTRIM VTC TIE VOUT} {
    if {[dict exists $::exits $name]} {
        lassign [column_foot $name] x y
    } else {
        lassign [track_start $name] x y
    }
    edge_pin $name s $x $y
    if {$name eq "VDD"} {via3 $x $vdd_y}
    if {$name eq "VSS"} {via3 $x $vss_y}
}

# the right VSS column down to its strap
set x [dict get $right_col VSS]
set y [tcl::mathfunc::min {*}[lmap p [dict get $::exits VSS] {expr {[lindex $p 0] == $x ? [lindex $p 1] : 1e9}}]]
rect metal3 [expr {$x - 0.2}] [expr {$vss_y - 0.2}] [expr {$x + 0.2}] $y
via3 $x $vss_y

finish summer
