# summer: Miller summing amplifier with its gain strings, drawn with the kit's generators
# Coordinates are in um. Wiring: vertical metal1 stubs into horizontal metal2 tracks in the
# channels between rows, metal3 columns at the sides join a net's tracks across channels.

drc off
load summer
snap internal

source [file join [file dirname [info script]] lib.tcl]

# ---------------------------------------------------------------------------
# Side columns. Left: the supplies, every port but VOUT's partner nets, and the stack's
# own nets. Right: the summing node, its switch ends and a second VSS.

set left_nets {VSS VDD IB VCM VG VT VTRIM VTC TIE tieb VOUT d1 x}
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

# ---------------------------------------------------------------------------
# Gain array: every string from the one 50 k unit (Rt's from its 48.4 k unit), a dummy at
# each end. Each string is spread evenly over the left half, and the right half mirrors it
# about the middle unit, so every string's centroid is the array's centre. Units are
# counted from the right, so each string's switch-side end, and both ends at the summing
# node, sit at the right end beside the switch row and the right columns.

set r50 49.29

# nodes of a string of n units: first, prefix1 .. prefix(n-1), last
proc nodes {first prefix n last} {
    set list [list $first]
    for {set k 1} {$k < $n} {incr k} {lappend list $prefix$k}
    lappend list $last
}

set gain_strings [dict create \
    F  [list [nodes f_end f 8 VOUT] [lrepeat 8 $r50]] \
    G  [list [nodes g_end g 8 VG] [lrepeat 8 $r50]] \
    T  [list [nodes t_end t 6 VT] [lrepeat 6 47.6]] \
    GC [list [nodes gc_end gc 8 VCM] [lrepeat 8 $r50]] \
    TC [list [nodes tc_end tc 8 VCM] [lrepeat 8 $r50]] \
    M  [list [nodes sum m 29 VTRIM] [lrepeat 29 $r50]] \
    C  [list [nodes sum c 32 VTC] [lrepeat 32 $r50]]]
set half {C M C M F G GC TC C T M C M C M C F G GC TC M C M C T C M C M F G GC TC C M C M C M T C F G GC TC M C M C}
set pattern [concat D $half M [lreverse $half] D]
if {$pattern ne [lreverse $pattern]} {error "gain array: pattern is not mirror-symmetric"}
set units1 [lreverse [string_units $pattern $gain_strings]]

# rows left-aligned, the switch row and the array right-aligned on the right columns
lassign [row_x $prow $x0] pxs pend
lassign [row_x $nrow $x0] nxs nend
set array_width [expr {[llength $units1] * 1.0}]
set xl [expr {max($pend, $nend, $x0 + 1.5 + $array_width + 1.5)}]
lassign [row_x $srow 0] sxs0 swidth
set sxs [lmap x $sxs0 {expr {$x + $xl - $swidth}}]
set a1x0 [expr {$xl - 1.5 - $array_width + 0.5}]
set right_col [column_xs $right_nets [expr {$xl + 1.5}] 1.0]

# ---------------------------------------------------------------------------
# Vertical stack, bottom up: n ring around the pfet row and its two channels, p ring around
# the nmos and switch rows and their four channels, p ring around the gain array and its
# two channels, then the capacitor channel and the capacitors. A ring line sits 0.8 outside
# its outermost track.

set hp 6.9
set hn 8.9
set hs 3.4
set h1 [expr {($r50 - 0.16)/2.0 + 2.16}]

lassign [row_terms $prow $pxs 0 1 0] p_sd p_g
lassign [row_terms $nrow $nxs 0 -1 0] n_sd n_g
lassign [row_terms $srow $sxs 0 -1 0] s_sd s_g

set probe_bottom {}
set probe_top {}
set i 0
foreach u $units1 {
    lappend probe_bottom [list [lindex $u 0] [expr {$a1x0 + $i}] 0 m1]
    lappend probe_top [list [lindex $u 1] [expr {$a1x0 + $i}] 0 m1]
    incr i
}

set n_bottom 1.0
set py [row_centre $n_bottom $p_g $hp]
set n_top [channel_top $py $p_sd $hp]
set p_bottom [expr {$n_top + 2.5}]
set ny [row_centre $p_bottom $n_sd $hn]
set n_gates_top [channel_top $ny $n_g $hn 0]
set sy [row_centre $n_gates_top $s_sd $hs 0.6]
set p_top [channel_top $sy $s_g $hs]
set a_bottom [expr {$p_top + 2.5}]
set a1bot [row_centre $a_bottom $probe_bottom 0]
set a1top [expr {$a1bot + 2 * $h1}]
set a_top [channel_top $a1top $probe_top 0]

row_draw $prow $pxs $py 6.0 1
row_draw $nrow $nxs $ny 6.0 -1
row_draw $srow $sxs $sy 2.0 -1

lassign [row_terms $prow $pxs $py 1 6.0] p_sd p_g
lassign [row_terms $nrow $nxs $ny -1 6.0] n_sd n_g
lassign [row_terms $srow $sxs $sy -1 2.0] s_sd s_g

row_channels p $p_sd $p_g $py $hp 1
row_channels n $n_sd $n_g $ny $hn -1
row_channels s $s_sd $s_g $sy $hs -1

lassign [res_array RA $units1 $a1x0 $a1bot $r50] a1_bottom a1_top
route_channel ab $a1_bottom [expr {$a1bot - 0.3}] -1
route_channel at $a1_top [expr {$a1top + 0.3}] 1

# ---------------------------------------------------------------------------
# Guard rings, each tied where its supply track crosses the left side

set ring_left [expr {$x0 - 1.2}]
set ring_right [expr {$xl + 0.3}]
ring n $ring_left $n_bottom [expr {$pend + 0.5}] $n_top
rect nwell [expr {$ring_left - 0.7}] [expr {$n_bottom - 0.7}] [expr {$pend + 1.2}] [expr {$n_top + 0.7}]
tie_ring $ring_left VDD $n_bottom $n_top
ring p $ring_left $p_bottom $ring_right $p_top
tie_ring $ring_left VSS $p_bottom $p_top
ring p $ring_left $a_bottom $ring_right $a_top
tie_ring $ring_left VSS $a_bottom $a_top

# ---------------------------------------------------------------------------
# Capacitors: Miller cap with its nulling resistor at the left, lead cap at the right

set cc_w 31.0
set cl_w 7.0
set zl 22.0
set zhl [expr {($zl - 0.16)/2.0}]
set cchan_y [expr {$a_top + 1.5}]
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
