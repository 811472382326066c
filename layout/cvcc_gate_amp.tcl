# cvcc_gate_amp: two-stage Miller amplifier of the CVCC gate loop, drawn with the kit's generators

drc off
load cvcc_gate_amp
snap internal

source [file join [file dirname [info script]] lib.tcl]

# ---------------------------------------------------------------------------
# Side columns, with the supplies wider at the outside

set left_col [dict create VSS 0.8 VDD 2.6]
set i 0
foreach n {IB INP INN OUT tail n1 n2} {dict set left_col $n [expr {4.2 + $i * 1.0}]; incr i}
set x0 14.0

# ---------------------------------------------------------------------------
# Device rows

# mirror load interleaved between dummies, then the output device
set prow {
    {tap n VDD}
    {p XMDP1 3 6 VDD VDD VDD}
    {p XM3a 3 6 VDD n2 n2}
    {p XM4a 3 6 n1 VDD n2}
    {p XM4b 3 6 VDD n1 n2}
    {p XM3b 3 6 n2 VDD n2}
    {p XMDP2 3 6 VDD VDD VDD}
    {tap n VDD}
    {p XM6a 5 1 VDD OUT n1}
    {p XM6b 5 1 OUT VDD n1}
    {p XM6c 5 1 VDD OUT n1}
    {p XM6d 5 1 OUT VDD n1}
    {p XM6e 5 1 VDD OUT n1}
    {tap n VDD}
}

# input pair as a quad: ABBA in the lower row, BAAB in the upper
set pair_low {
    {tap p VSS}
    {n XMDN1 4 8 VSS VSS VSS}
    {n XM1a 4 8 n1 tail INP}
    {n XM2a 4 8 tail n2 INN}
    {n XM2b 4 8 n2 tail INN}
    {n XM1b 4 8 tail n1 INP}
    {n XMDN2 4 8 VSS VSS VSS}
    {tap p VSS}
}
set pair_high {
    {tap p VSS}
    {n XMDN3 4 8 VSS VSS VSS}
    {n XM2c 4 8 n2 tail INN}
    {n XM1c 4 8 tail n1 INP}
    {n XM1d 4 8 n1 tail INP}
    {n XM2d 4 8 tail n2 INN}
    {n XMDN4 4 8 VSS VSS VSS}
    {tap p VSS}
}

# Unit row: sink units either side of the diode and tail. A tap every few units keeps each
# n diffusion within 15 um of a p tap (LU.2), which the row's end taps alone do not.
set urow {{tap p VSS} {n XMDN5 1 4 VSS VSS VSS}}
foreach k {1 2 3 4 5 6 7 8 9 10 11 12} {
    if {$k == 4 || $k == 10} {lappend urow {tap p VSS}}
    if {$k % 2} {lappend urow [list n XMS$k 1 4 VSS OUT IB]} else {lappend urow [list n XMS$k 1 4 OUT VSS IB]}
    if {$k == 6} {lappend urow {n XMB1 1 4 VSS IB IB} {tap p VSS} {n XMT 1 4 VSS tail IB} {tap p VSS} {n XMB2 1 4 IB VSS IB}}
}
lappend urow {n XMDN6 1 4 VSS VSS VSS} {tap p VSS}

lassign [row_x $prow $x0] pxs pend
lassign [row_x $pair_low $x0] lxs lend
lassign [row_x $pair_high $x0] hxs hend
lassign [row_x $urow $x0] uxs uend

# ---------------------------------------------------------------------------
# Vertical stack, bottom up: n ring around the pfet row and its two channels, p ring
# around the quad and its four channels, the unit row, the capacitor channel, then Rz
# and the Miller array. A ring line sits 0.8 outside its outermost track.

set hp 3.4
set hn 2.9
set hu 1.4

lassign [row_terms $prow $pxs 0 1 0] p_sd p_g
lassign [row_terms $pair_low $lxs 0 -1 0] l_sd l_g
lassign [row_terms $pair_high $hxs 0 1 0] h_sd h_g
lassign [row_terms $urow $uxs 0 -1 0] u_sd u_g

set n_bottom 1.0
set py [row_centre $n_bottom $p_g $hp]
set n_top [channel_top $py $p_sd $hp]
set p_bottom [expr {$n_top + 2.5}]
set ly [row_centre $p_bottom $l_sd $hn]
set gates_top [channel_top $ly $l_g $hn 0]
set hy [row_centre $gates_top $h_g $hn 0.6]
set p_top [channel_top $hy $h_sd $hn]
set uy [row_centre $p_top $u_sd $hu]
set u_top [channel_top $uy $u_g $hu 0]

row_draw $prow $pxs $py 1.5 1
row_draw $pair_low $lxs $ly 2.0 -1
row_draw $pair_high $hxs $hy 2.0 1
row_draw $urow $uxs $uy 0.5 -1

lassign [row_terms $prow $pxs $py 1 1.5] p_sd p_g
lassign [row_terms $pair_low $lxs $ly -1 2.0] l_sd l_g
lassign [row_terms $pair_high $hxs $hy 1 2.0] h_sd h_g
lassign [row_terms $urow $uxs $uy -1 0.5] u_sd u_g

row_channels p $p_sd $p_g $py $hp 1
row_channels l $l_sd $l_g $ly $hn -1
row_channels h $h_sd $h_g $hy $hn 1
row_channels u $u_sd $u_g $uy $hu -1

# ---------------------------------------------------------------------------
# Guard rings, each tied where its supply track crosses the left side

set ring_left [expr {$x0 - 1.2}]
set n_right [expr {$pend + 0.5}]
ring n $ring_left $n_bottom $n_right $n_top
rect nwell [expr {$ring_left - 0.7}] [expr {$n_bottom - 0.7}] [expr {$n_right + 0.7}] [expr {$n_top + 0.7}]
tie_ring $ring_left VDD $n_bottom $n_top

set p_right [expr {max($lend, $hend) + 0.5}]
ring p $ring_left $p_bottom $p_right $p_top
tie_ring $ring_left VSS $p_bottom $p_top

# ---------------------------------------------------------------------------
# Miller array and Rz. The kit's generator draws the units in columns, each column's
# plates joined; the top plates (nz) meet on a metal4 bar above the array, and each
# column's bottom-plate strip drops to the capacitor channel for OUT.

set cc_w 17.22
set cc_nx 5
set cc_ny 4
set col_pitch [expr {$cc_w + 3.06}]
set row_pitch [expr {$cc_w + 1.6}]

set rzx [expr {$x0 + 0.5}]
set ax [expr {$rzx + 2.0}]
set strips [lmap c [lsearch -all [lrepeat $cc_nx x] x] {expr {$ax + $cc_w + 1.6 + $c * $col_pitch}}]

# trial terminals for the level count of the capacitor channel
set cterms [list [list n1 $rzx 0 m1]]
foreach x $strips {lappend cterms [list OUT $x 0 m3]}
set cc_y [expr {$u_top + 0.6 + [reach [track_count $cterms]]}]
set ay [expr {$cc_y + 2.1}]

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCC w $cc_w l $cc_w nx $cc_nx ny $cc_ny \
    wmax 31 lmax 31 bconnect 1 tconnect 1
select cell XCC
lassign [lmap v [box values] {magic::i2u $v}] bx by
move e [expr {$ax - $bx}]um
move n [expr {$ay - $by}]um
select clear
set a_top [expr {$ay + $cc_ny * $row_pitch}]

set zhl [expr {(63 - 0.16) / 2.0}]
set rzy [expr {$ay - 1.5 + $zhl + 2.16}]
res sky130_fd_pr__res_high_po_1p41 1.41 XRZ 63 $rzx $rzy

# bottom-plate drops, a via3 1.8 below the plate for the spacing of metal3 to a bottom plate
set yv [expr {$ay - 1.2}]
set cterms [list [list n1 $rzx [expr {$rzy - $zhl - 1.1}] m1]]
foreach x $strips {
    rect metal4 [expr {$x - 0.26}] [expr {$yv - 0.2}] [expr {$x + 0.26}] [expr {$ay + 1.0}]
    via3 $x $yv
    lappend cterms [list OUT $x $yv m3]
}
channel cc $cterms [exits_for {n1 OUT}] $cc_y -1

# top plates and Rz's far head on the bar
set bar [expr {$a_top + 0.5}]
set rz_head [expr {$rzy + $zhl + 1.1}]
via1 $rzx $rz_head
via2 $rzx $rz_head
via3 $rzx $rz_head
pad metal3 $rzx $rz_head 0.3
set last [expr {$ax + $cc_w / 2.0 + 0.2 + ($cc_nx - 1) * $col_pitch}]
rect metal4 [expr {$rzx - 0.4}] $bar [expr {$last + 0.4}] [expr {$bar + 0.8}]
rect metal4 [expr {$rzx - 0.25}] [expr {min($rz_head, $bar)}] [expr {$rzx + 0.25}] [expr {max($rz_head, $bar + 0.8)}]
for {set c 0} {$c < $cc_nx} {incr c} {
    set x [expr {$ax + $cc_w / 2.0 + 0.2 + $c * $col_pitch}]
    rect metal4 [expr {$x - 0.4}] [expr {$a_top - 1.0}] [expr {$x + 0.4}] $bar
}

# metal3 columns, the supplies widened over theirs
columns
foreach net {VSS VDD} {
    set x [dict get $left_col $net]
    set ys [lmap p [dict get $::exits $net] {lindex $p 1}]
    rect metal3 [expr {$x - 0.6}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.6}] [tcl::mathfunc::max {*}$ys]
}

# ---------------------------------------------------------------------------
# Boundary pins along the south side in the schematic's order, each run straight down from
# its column's foot, and metal4 supply straps beneath the runs

boundary 1.0
lset ::edge 1 [expr {[lindex $::edge 1] - 3.0}]
set south [lindex $::edge 1]
set vss_y [expr {$south + 1.6}]
set vdd_y [expr {$south + 2.8}]
strap metal4 [expr {$vss_y - 0.4}] [expr {$vss_y + 0.4}]
strap metal4 [expr {$vdd_y - 0.4}] [expr {$vdd_y + 0.4}]

foreach name {VDD VSS IB INP INN OUT} {
    lassign [column_foot $name] x y
    edge_pin $name s $x $y
    if {$name eq "VDD"} {via3 $x $vdd_y}
    if {$name eq "VSS"} {via3 $x $vss_y}
}

finish cvcc_gate_amp
