drc off
load cvcc_src_amp
snap internal

source [file join [file dirname [info script]] lib.tcl]

# ---------------------------------------------------------------------------
# Side columns. The supplies and the south pins sit outermost on the left, so every pin
# reaches the boundary without crossing another net's metal3. OUT alone is on the right.

set left_nets {VDD VSS IB INP INN tail n1 n2 pref}
set left_col [column_xs $left_nets 0.5 1.0]
set x0 [expr {[llength $left_nets] * 1.0 + 1.5}]

# ---------------------------------------------------------------------------
# Device rows

# mirror load, ABBA between shorted dummies
set n1row {
    {tap p VSS}
    {n XMDM1 3 8 VSS VSS VSS}
    {n XM3a 3 8 VSS n2 n2}
    {n XM4a 3 8 n1 VSS n2}
    {n XM4b 3 8 VSS n1 n2}
    {n XM3b 3 8 n2 VSS n2}
    {n XMDM2 3 8 VSS VSS VSS}
    {tap p VSS}
}

# bias diode and its mirror, then the output sink
set n2row {
    {tap p VSS}
    {n XMB 2 4 VSS IB IB}
    {n XMR 2 4 pref VSS IB}
    {tap p VSS}
    {n XM5a 6 2 VSS OUT n1}
    {n XM5b 6 2 OUT VSS n1}
    {tap p VSS}
}

# Input pair: ABBA four times in the lower row, BAAB in the upper one, every finger the
# same way round, a shorted dummy at each end and a well tap to the tail beyond it. A tap in
# the middle keeps every p diffusion within the 15 um latch-up reach of an n tap.
proc pair_row {pattern first dummy} {
    set row [list {tap n tail} [list p XMD${dummy}1 12 1 tail tail tail]]
    set k $first
    set count 0
    foreach side [split $pattern ""] {
        if {[incr count] == 9} {lappend row {tap n tail}}
        set letter [string index "abcdefghijklmnop" [dict get $k $side]]
        dict incr k $side
        if {$side eq "A"} {
            lappend row [list p XM1$letter 12 1 tail n1 INP]
        } else {
            lappend row [list p XM2$letter 12 1 tail n2 INN]
        }
    }
    lappend row [list p XMD${dummy}2 12 1 tail tail tail] {tap n tail}
    return $row
}
set arow [pair_row ABBAABBAABBAABBA {A 0 B 0} a]
set brow [pair_row BAABBAABBAABBAAB {A 8 B 8} b]

# pmos reference, tail and pull-up units, all on pref
set prow {
    {tap n VDD}
    {p XMP1 5 1 VDD OUT pref}
    {p XMT1 5 1 VDD tail pref}
    {p XMP2 5 1 OUT VDD pref}
    {p XMPR 5 1 VDD pref pref}
    {p XMP3 5 1 VDD OUT pref}
    {p XMT2 5 1 tail VDD pref}
    {tap n VDD}
}

foreach r {n1 n2 a b p} {
    lassign [row_x [set ${r}row] $x0] ${r}xs ${r}end
}
set xl [expr {max($n1end, $n2end, $aend, $bend, $pend)}]
set right_col [dict create OUT [expr {$xl + 1.5}]]

# rings: contact lines 1 um left of the rows and just past the longest one
set ring_x1 [expr {$x0 - 1.0}]
set ring_x2 [expr {$xl + 0.2}]

# ---------------------------------------------------------------------------
# Vertical stack, bottom up: mirror gates, mirror row, its S/D, then the bias and sink S/D,
# their row and gates, all inside a p ring; the pair's gates, lower pair row, both pair
# S/D channels, upper pair row and its gates inside an n ring on the tail; the pmos gates,
# pmos row and S/D; the Rz channel; Rz and the Cc array.

set hn1 [expr {3 / 2.0 + 0.9}]
set hn2 [expr {6 / 2.0 + 0.9}]
set hpair [expr {12 / 2.0 + 0.9}]
set hp [expr {5 / 2.0 + 0.9}]


# terminal x only matters for the levels, so count them with a dummy y
foreach {r dir} {n1 1 n2 -1 a 1 b -1 p 1} {
    lassign [row_terms [set ${r}row] [set ${r}xs] 0 $dir 0] ${r}_sd ${r}_g
}
lappend n1_sd [list VSS $ring_x1 0 m1]
lappend a_sd [list tail $ring_x1 0 m1]

set pring_y1 0.0
set ny1 [expr {$pring_y1 + 0.6 + [band [track_count $n1_g]] + $hn1}]
set ny2 [expr {$ny1 + $hn1 + [band [track_count $n1_sd]] + [band [track_count $n2_sd]] + $hn2}]
set pring_y2 [expr {$ny2 + $hn2 + [band [track_count $n2_g]] + 0.6}]
set nring_y1 [expr {$pring_y2 + 1.8}]
set ay [expr {$nring_y1 + 0.6 + [band [track_count $a_g]] + $hpair}]
set by [expr {$ay + $hpair + [band [track_count $a_sd]] + [band [track_count $b_sd]] + $hpair}]
set nring_y2 [expr {$by + $hpair + [band [track_count $b_g]] + 0.6}]
set py [expr {$nring_y2 + max(2.0, 0.6 + [band [track_count $p_g]]) + $hp}]

# draw the rows
row_draw $n1row $n1xs $ny1 1.5 1
row_draw $n2row $n2xs $ny2 3.0 -1
row_draw $arow $axs $ay 6.0 1
row_draw $brow $bxs $by 6.0 -1
row_draw $prow $pxs $py 2.5 1

# wells: the pair's own well on the tail, the pmos row's on VDD
rect nwell [expr {$ring_x1 - 0.6}] [expr {$nring_y1 - 0.6}] [expr {$ring_x2 + 0.6}] [expr {$nring_y2 + 0.6}]
rect nwell [expr {$x0 - 0.8}] [expr {$py - $hp}] [expr {$pend + 0.2}] [expr {$py + $hp}]

# guard rings, each strapped into a track of its own net below
ring p $ring_x1 $pring_y1 $ring_x2 $pring_y2
ring n $ring_x1 $nring_y1 $ring_x2 $nring_y2

lassign [row_terms $n1row $n1xs $ny1 1 1.5] n1_sd n1_g
lassign [row_terms $n2row $n2xs $ny2 -1 3.0] n2_sd n2_g
lassign [row_terms $arow $axs $ay 1 6.0] a_sd a_g
lassign [row_terms $brow $bxs $by -1 6.0] b_sd b_g
lassign [row_terms $prow $pxs $py 1 2.5] p_sd p_g
lappend n1_sd [list VSS $ring_x1 [expr {$ny1 + $hn1 + 0.3}] m1]
lappend a_sd [list tail $ring_x1 [expr {$ay + $hpair + 0.3}] m1]

row_channels n1 $n1_sd $n1_g $ny1 $hn1 1
row_channels n2 $n2_sd $n2_g $ny2 $hn2 -1
row_channels a $a_sd $a_g $ay $hpair 1
row_channels b $b_sd $b_g $by $hpair -1
set c_psd [lindex [row_channels p $p_sd $p_g $py $hp 1] 0]

# ---------------------------------------------------------------------------
# Rz and Cc. The four 17 um units abut in x and share one metal3 bottom plate (OUT).
# Their top plates (nz) join on metal4 through the gap between the two unit rows, which
# keeps clear of each unit's bottom-plate strip on its right edge.

set cc_w 17.0
set unit_w [expr {$cc_w + 1.86}]
set unit_h [expr {$cc_w + 0.4}]
set gap 1.6
set zl 32.0
set zhl [expr {($zl - 0.16)/2.0}]

set rzx [expr {$x0 + 1.5}]
set cchan_y [expr {$py + $hp + 0.3 + [band $c_psd] + 0.3}]
set capbot [expr {$cchan_y + [band 1] + 0.3}]
set rzy [expr {$capbot + 0.3 + $zhl + 2.16}]
res sky130_fd_pr__res_high_po_1p41 1.41 XRZ $zl $rzx $rzy
route_channel ch_rz [list [list n1 $rzx [expr {$rzy - $zhl - 1.1}] m1]] [expr {$capbot - 0.3}] -1

set ax0 [expr {$rzx + 3.5}]
set ay0 [expr {$rzy - $unit_h - $gap / 2.0}]
set names {XCC1 XCC2 XCC3 XCC4}
set k 0
foreach j {0 1} {
    foreach i {0 1} {
        set cx($i,$j) [expr {$ax0 + $unit_w * ($i + 0.5)}]
        set cy($i,$j) [expr {$ay0 + $unit_h / 2.0 + $j * ($unit_h + $gap)}]
        mim [lindex $names $k] $cc_w $cc_w $cx($i,$j) $cy($i,$j)
        incr k
    }
}
set ax1 [expr {$ax0 + 2 * $unit_w}]
set ymid [expr {$ay0 + $unit_h + $gap / 2.0}]
rect metal3 $ax0 [expr {$ymid - $gap / 2.0}] $ax1 [expr {$ymid + $gap / 2.0}]

# top plates: a bar down each unit column and one across the gap
set plate_in [expr {$cc_w / 2.0 - 0.6}]
foreach i {0 1} {
    set xc [expr {$cx($i,0) - 0.73}]
    rect metal4 [expr {$xc - 1.0}] [expr {$cy($i,0) + $plate_in}] [expr {$xc + 1.0}] [expr {$cy($i,1) - $plate_in}]
}
rect metal4 [expr {$cx(0,0) - 1.73}] [expr {$ymid - 0.3}] [expr {$cx(1,0) + 0.27}] [expr {$ymid + 0.3}]

# Rz's top head to the upper left unit's top plate
set rz_top [expr {$rzy + $zhl + 1.1}]
via1 $rzx $rz_top
via2 $rzx $rz_top
via3 $rzx $rz_top
pad metal3 $rzx $rz_top 0.25
rect metal4 [expr {$rzx - 0.25}] [expr {$rz_top - 0.25}] [expr {$cx(0,1) - $cc_w / 2.0}] [expr {$rz_top + 0.25}]

# metal3 columns over each net's tracks, and OUT's column up to the bottom plate
columns
set xout [dict get $right_col OUT]
set out_ys [lmap p [dict get $::exits OUT] {lindex $p 1}]
set yout $cy(1,0)
rect metal3 [expr {$xout - 0.2}] [tcl::mathfunc::max {*}$out_ys] [expr {$xout + 0.2}] [expr {$yout + 0.5}]
rect metal3 [expr {$ax1 - 1.0}] [expr {$yout - 0.5}] [expr {$xout + 0.2}] [expr {$yout + 0.5}]

# ---------------------------------------------------------------------------
# Supply straps on metal4 over the supply tracks, dropped onto them every 4 um

boundary 1.0

proc track_y {channel net} {
    foreach t $::tracks {
        lassign $t name n a b y
        if {$name eq $channel && $n eq $net} {return [list $a $b $y]}
    }
    error "no $net track in $channel"
}

# drops keep 0.6 um from the track's own vias and from the south pins' runs
proc drops {channel net terms} {
    lassign [track_y $channel $net] a b y
    set busy [lmap t $terms {lindex $t 1}]
    set x [expr {$a + 0.6}]
    while {$x < $b} {
        set free 1
        foreach v $busy {if {abs($v - $x) < 0.6} {set free 0}}
        if {$x < $::x0} {set free 0}
        if {$free} {
            via2 $x $y
            via3 $x $y
            pad metal3 $x $y 0.25
            set x [expr {$x + 4.0}]
        } else {
            set x [expr {$x + 0.2}]
        }
    }
    return $y
}

set yv1 [drops n1_sd VSS $n1_sd]
set yv2 [drops n2_sd VSS $n2_sd]
strap metal4 [expr {min($yv1, $yv2) - 0.6}] [expr {max($yv1, $yv2) + 0.6}]
set yd [drops p_sd VDD $p_sd]
strap metal4 [expr {$yd - 0.6}] [expr {$yd + 0.6}]

# ---------------------------------------------------------------------------
# Pins in the schematic's order

proc lowest {net} {
    set p [lindex [lsort -real -index 1 [dict get $::exits $net]] 0]
    return $p
}

edge_pin VDD w {*}[lowest VDD]
edge_pin VSS w {*}[lowest VSS]
edge_pin IB s {*}[lowest IB] 0.6
edge_pin INP s {*}[lowest INP] 0.6
edge_pin INN s {*}[lowest INN] 0.6
edge_pin OUT e $xout $yout

finish cvcc_src_amp
