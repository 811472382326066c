# pnp_core layout, Magic batch script (run by make layout)

# Unit order along the resistor row, left to right: D dummy (both ends on VSS),
# 1 a unit of R1 (E to VT), 2 a unit of R2 (VT to VSS). R1 sits after every four or
# five R2 units, symmetric about the centre.
set order "D22122221222212222212222122221222212222122221222221222212222122D"

set unit_l 48
set unit_pitch 1.89
set pnp_pitch 6.44

cellname rename (UNNAMED) pnp_core
load pnp_core

# devices
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rows l $unit_l nx [string length $order]
units microns

select cell rows
lassign [box values] x1 y1 x2 y2
set cx [expr {($x1 + $x2) / 2.0}]
set cy [expr {($y1 + $y2) / 2.0}]

source [file join [file dirname [info script]] lib.tcl]

# Track offsets from the row centre, beyond the heads (head metal ends 2.05 past the
# body) and the guard ring. R2 links on metal1, R1 links on metal2, VSS on metal3 and
# VT on metal4, so any two nets cross on different layers.
set head_in [expr {$unit_l / 2.0 - 0.055}]
set head_out [expr {$unit_l / 2.0 + 2.05}]
set track(1) [expr {$head_out + 1.5}]
set track(2) [expr {$head_out + 2.7}]
set track(3) [expr {$head_out + 4.1}]
set track(4) [expr {$head_out + 5.7}]
set layer(1) metal1
set layer(2) metal2
set layer(3) metal3
set layer(4) metal4
set half(1) 0.3
set half(2) 0.3
set half(3) 0.5
set half(4) 0.5

proc unit_x {k} {
    global cx unit_pitch order
    return [expr {$cx + ($k - ([string length $order] - 1) / 2.0) * $unit_pitch}]
}

proc track_y {side level} {
    global cy track
    return [expr {$cy + $side * $track($level)}]
}

# Head of unit k on side (+1 top, -1 bottom) brought to a track: a via stack up to the
# track's metal in the head, then a stub of that metal out to the track.
proc head_to {k side level} {
    global cy head_in head_out layer half
    set x [unit_x $k]
    set y_mid [expr {$cy + $side * ($head_in + $head_out) / 2.0}]
    set vias {via1 via2 via3}
    for {set i 1} {$i < $level} {incr i} {
        rect [lindex $vias [expr {$i - 1}]] [expr {$x - 0.4}] [expr {$y_mid - 0.5}] \
            [expr {$x + 0.4}] [expr {$y_mid + 0.5}]
    }
    set y_track [track_y $side $level]
    rect $layer($level) [expr {$x - 0.3}] $y_mid [expr {$x + 0.3}] \
        [expr {$y_track + $side * $half($level)}]
}

proc track {side level ka kb} {
    global layer half
    set y [track_y $side $level]
    rect $layer($level) [expr {[unit_x $ka] - 0.3}] [expr {$y - $half($level)}] \
        [expr {[unit_x $kb] + 0.3}] [expr {$y + $half($level)}]
}

# Series string through the units marked tag: the first unit's free end is on side
# start, links alternate sides. Returns the last unit and the side of its free end.
proc chain {tag start level} {
    global order
    set units {}
    for {set k 0} {$k < [string length $order]} {incr k} {
        if {[string index $order $k] eq $tag} {lappend units $k}
    }
    set side [expr {-$start}]
    for {set i 0} {$i < [llength $units] - 1} {incr i} {
        set ka [lindex $units $i]
        set kb [lindex $units [expr {$i + 1}]]
        head_to $ka $side $level
        head_to $kb $side $level
        track $side $level $ka $kb
        set side [expr {-$side}]
    }
    return [list [lindex $units 0] [lindex $units end] $side]
}

# divider strings
lassign [chain 1 -1 2] r1_first r1_last r1_end
lassign [chain 2 $r1_end 1] r2_first r2_last r2_end

# VT joins the end of R1 and the start of R2 on one side
head_to $r1_last $r1_end 4
head_to $r2_first $r1_end 4
track $r1_end 4 [expr {min($r1_last, $r2_first)}] [expr {max($r1_last, $r2_first)}]
set vt_box [box values]

# VSS tracks on both sides, joined by risers outside the guard ring
set last [expr {[string length $order] - 1}]
foreach side {-1 1} {
    track $side 3 0 $last
    head_to 0 $side 3
    head_to $last $side 3
}
head_to $r2_last $r2_end 3
set riser_l [expr {[unit_x 0] - 3.2}]
set riser_r [expr {[unit_x $last] + 3.2}]
set y_top [expr {[track_y 1 3] + 0.5}]
set y_bot [expr {[track_y -1 3] - 0.5}]
foreach x [list $riser_l $riser_r] {
    rect metal3 [expr {$x - 0.5}] $y_bot [expr {$x + 0.5}] $y_top
}
rect metal3 $riser_l $y_bot $riser_r [expr {$y_bot + 1.0}]
rect metal3 $riser_l [expr {$y_top - 1.0}] $riser_r $y_top

# guard ring to the risers at mid height
set ring_in [expr {[unit_x $last] + 0.86}]
set ring_out [expr {[unit_x $last] + 1.355}]
foreach dir {-1 1} {
    set xi [expr {$cx + $dir * ($ring_in - $cx)}]
    set xo [expr {$cx + $dir * ($ring_out - $cx)}]
    set xr [expr {$cx + $dir * ($riser_r - $cx)}]
    rect locali $xi [expr {$cy - 10}] $xo [expr {$cy + 10}]
    rect mcon $xi [expr {$cy - 9.8}] $xo [expr {$cy + 9.8}]
    rect metal1 $xi [expr {$cy - 10}] $xr [expr {$cy + 10}]
    rect via1 [expr {$xr - 0.5}] [expr {$cy - 9.5}] [expr {$xr + 0.5}] [expr {$cy + 9.5}]
    rect via2 [expr {$xr - 0.5}] [expr {$cy - 9.5}] [expr {$xr + 0.5}] [expr {$cy + 9.5}]
}
set vss_box [list $riser_l $y_bot [expr {$riser_l + 1.0}] [expr {$y_bot + 1.0}]]

# pnp array left of the row, centred on it: the centre 2x2 on E, the outer ring of 12
# dummies with every terminal on VSS. The kit cell's base and collector rings are local
# interconnect only, so a strap joins them in each cell, and reaches the emitter in a dummy.
set array_span [expr {3 * $pnp_pitch + 6.7}]
set x0 [expr {$riser_l - 2.0 - $array_span}]
set y0 [expr {$cy - $array_span / 2.0}]
box ${x0}um ${y0}um ${x0}um ${y0}um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 pnps nx 4 ny 4

for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 4} {incr j} {
        set px [expr {$x0 + $i * $pnp_pitch}]
        set py [expr {$y0 + $j * $pnp_pitch}]
        set active [expr {$i in {1 2} && $j in {1 2}}]
        set strap_end [expr {$active ? 1.305 : 2.0}]
        rect locali [expr {$px + 0.13}] [expr {$py + 3.1}] [expr {$px + $strap_end}] [expr {$py + 3.6}]
        if {$active} {
            rect via1 [expr {$px + 2.2}] [expr {$py + 2.2}] [expr {$px + 4.5}] [expr {$py + 4.5}]
        }
    }
}

# Collector rings strapped in metal1 along every ring line of the array, both ways. Cells
# overlap by 0.26, so an inner line is two rings side by side, centred 6.57 into a cell.
set lines [list 0.3775]
foreach i {0 1 2} {lappend lines [expr {$i * $pnp_pitch + 6.57}]}
lappend lines [expr {3 * $pnp_pitch + 6.3225}]
set lo 0.13
set hi [expr {$array_span - 0.13}]
foreach d $lines {
    rect mcon [expr {$x0 + $d - 0.085}] [expr {$y0 + $lo + 0.3}] [expr {$x0 + $d + 0.085}] [expr {$y0 + $hi - 0.3}]
    rect metal1 [expr {$x0 + $d - 0.2}] [expr {$y0 + $lo}] [expr {$x0 + $d + 0.2}] [expr {$y0 + $hi}]
    rect mcon [expr {$x0 + $lo + 0.3}] [expr {$y0 + $d - 0.085}] [expr {$x0 + $hi - 0.3}] [expr {$y0 + $d + 0.085}]
    rect metal1 [expr {$x0 + $lo}] [expr {$y0 + $d - 0.2}] [expr {$x0 + $hi}] [expr {$y0 + $d + 0.2}]
}

# the strapped rings to the left VSS riser, across the gap on metal1
set x_ring [expr {$x0 + [lindex $lines end]}]
rect metal1 $x_ring [expr {$cy - 10}] [expr {$riser_l + 0.5}] [expr {$cy + 10}]
rect via1 [expr {$riser_l - 0.4}] [expr {$cy - 9.5}] [expr {$riser_l + 0.4}] [expr {$cy + 9.5}]
rect via2 [expr {$riser_l - 0.4}] [expr {$cy - 9.5}] [expr {$riser_l + 0.4}] [expr {$cy + 9.5}]

# emitter plate, and the E route from the first R1 unit along its metal2 track level and up
set plate [list [expr {$x0 + $pnp_pitch + 1.825}] [expr {$y0 + $pnp_pitch + 1.825}] \
    [expr {$x0 + 2 * $pnp_pitch + 4.875}] [expr {$y0 + 2 * $pnp_pitch + 4.875}]]
rect metal2 {*}$plate
set x_mid [expr {$x0 + 1.5 * $pnp_pitch + 3.35}]
set x_e [unit_x $r1_first]
set y_e [track_y -1 2]
head_to $r1_first -1 2
rect metal2 [expr {$x_mid - 0.3}] [expr {$y_e - 0.3}] [expr {$x_e + 0.3}] [expr {$y_e + 0.3}]
rect metal2 [expr {$x_mid - 0.3}] [expr {$y_e - 0.3}] [expr {$x_mid + 0.3}] [lindex $plate 1]

# Boundary pins in the schematic's order: E straight down from the emitter plate, VT out
# from its metal4 track on the side away from the pnp array, VSS down from its riser.
boundary 1.0
set x_plate [expr {([lindex $plate 0] + [lindex $plate 2]) / 2.0}]
set y_plate [expr {[lindex $plate 1] + 0.5}]
via2 $x_plate $y_plate
edge_pin E s $x_plate $y_plate

lassign $vt_box vx1 vy1 vx2 vy2
set x_vt [expr {($vx1 + $vx2) / 2.0}]
set y_vt [expr {($vy1 + $vy2) / 2.0}]
via3 $x_vt $y_vt
edge_pin VT [expr {$r1_end > 0 ? "n" : "s"}] $x_vt $y_vt

edge_pin VSS s $riser_l $y_bot 1.0

finish pnp_core
