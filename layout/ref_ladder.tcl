# ref_ladder: 24 ladder units and RD interleaved in one row of the 2.85 um unit, RC beside
# them as nine 50 k units of Rtc's own 0.35 um poly, one p guard ring around both

drc off
load ref_ladder
snap internal

source [file join [file dirname [info script]] lib.tcl]

# ---------------------------------------------------------------------------
# Strings

set unit_l 42.66
set rc_l 49.29
set ladder_nodes {VSS t1 t2 t3 t4 t5 t6 t7 VSREF t9 t10 t11 t12 t13 t14 VCM t16 t17 VDREF
    t19 t20 t21 VTC t23 VREF}
set strings [dict create \
    L [list $ladder_nodes [lrepeat 24 $unit_l]] \
    R [list {VREF rd1 rd2 rd3 rd4 rd5 D} [lrepeat 6 $unit_l]]]
set rc_strings [dict create C [list {VREF rc1 rc2 rc3 rc4 rc5 rc6 rc7 rc8 VTC} [lrepeat 9 $rc_l]]]

# one RD unit after every four ladder units, two ladder units at each end
set pattern {D L L}
foreach k {1 2 3 4 5} {lappend pattern R L L L L}
lappend pattern R L L D
set units [string_units $pattern $strings]
set rc_units [string_units {D C C C C C C C C C D} $rc_strings]

# ---------------------------------------------------------------------------
# Placement: side columns on the left, the ring around both arrays and their channels

set left_nets {VREF VSS VSREF VCM VDREF VTC D}
set left_col [column_xs $left_nets 0.5 1.0]

# not "pitch", which is the library's global track pitch
set unit_pitch 3.3
set rc_pitch 1.0
set ring_x1 [expr {[llength $left_nets] * 1.0 + 1.0}]
set x0 [expr {$ring_x1 + 2.0 + 2.85 / 2.0}]
set rc_x0 [expr {$x0 + ([llength $units] - 1) * $unit_pitch + 2.85 / 2.0 + 1.5}]
set ring_x2 [expr {$rc_x0 + ([llength $rc_units] - 1) * $rc_pitch + 2.0}]

# trial terminals for the bottom channel's level count
set probe {}
set i 0
foreach u $units {lappend probe [list [lindex $u 0] [expr {$x0 + $i * $unit_pitch}] 0 m1]; incr i}
set i 0
foreach u $rc_units {lappend probe [list [lindex $u 0] [expr {$rc_x0 + $i * $rc_pitch}] 0 m1]; incr i}
lappend probe [list VSS $ring_x1 0 m1]

set ring_y1 0.0
set ybot [expr {$ring_y1 + 0.9 + [band [track_count $probe]] + 0.3}]

lassign [res_array XR $units $x0 $ybot $unit_l sky130_fd_pr__res_high_po_2p85 2.85 $unit_pitch] bottom top
lassign [res_array XC $rc_units $rc_x0 $ybot $rc_l sky130_fd_pr__res_high_po_0p35 0.35 $rc_pitch] rc_bottom rc_top

# the ring's west side ties VSS into the bottom channel
set bottom [concat $bottom $rc_bottom [list [list VSS $ring_x1 [expr {$ybot - 0.3}] m1]]]
route_channel bottom $bottom [expr {$ybot - 0.3}] -1

set ytop [expr {$ybot + ($rc_l - 0.16) + 4.32}]
set top [concat $top $rc_top]
set c_top [route_channel top $top [expr {$ytop + 0.3}] 1]
set ring_y2 [expr {$ytop + 0.3 + [band $c_top] + 0.6}]

ring p $ring_x1 $ring_y1 $ring_x2 $ring_y2

columns

# ---------------------------------------------------------------------------
# Pins along the south side in the schematic's order

boundary 1.0
foreach name {VREF VSS VSREF VCM VDREF VTC D} {
    edge_pin $name s {*}[column_foot $name]
}

finish ref_ladder
