# Layout library of the Lugtec cells: paint and via helpers, kit device placement, taps and
# rings, rows of single-finger devices with channel routing, resistor arrays, boundary pins
# and supply straps. Coordinates are in um. Source it after `load CELL` and `snap internal`.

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

set ::pitch 0.6
set ::exits [dict create]
set ::tracks {}

# each net's span along a channel, from its terminals and its exits: {net {from to} ...}
proc spans_of {terms exits} {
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
    return $spans
}

proc levels {terms exits} {
    set spans [spans_of $terms $exits]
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

# the span of that many levels, from the first track's centre to the last one's
proc reach {count} {expr {($count - 1) * $::pitch}}

# Stacking rows upward: the centre of a row of half height half whose channel of these terms
# starts gap above y, and the top of a row's channel of these terms, gap beyond its last track
proc row_centre {y terms half {gap 0.8}} {
    expr {$y + $gap + [reach [track_count $terms]] + 0.3 + $half}
}
proc channel_top {cy terms half {gap 0.8}} {
    expr {$cy + $half + 0.3 + [reach [track_count $terms]] + $gap}
}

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

# half height of a row: its widest device's half width and the gate contact beyond it
proc half_height {fingers} {
    set w 0.0
    foreach f $fingers {
        if {[lindex $f 0] ne "tap"} {set w [expr {max($w, [lindex $f 2])}]}
    }
    return [expr {$w / 2.0 + 0.9}]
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

# Place the units with their bottom heads in line, pitch apart; returns {bottom top} terminals.
# With draw 0 only the terminals come back, for a trial count of channel levels.
proc res_array {prefix units x0 ybot dummyl {device sky130_fd_pr__res_high_po_0p35} {w 0.35} \
        {pitch 1.0} {draw 1}} {
    set bottom {}
    set top {}
    set i 0
    foreach u $units {
        lassign $u nb nt l
        if {$l eq "dummy"} {set l $dummyl}
        set x [expr {$x0 + $i * $pitch}]
        set hl [expr {($l - 0.16)/2.0}]
        set cy [expr {$ybot + $hl + 2.16}]
        if {$draw} {res $device $w ${prefix}$i $l $x $cy}
        lappend bottom [list $nb $x [expr {$cy - $hl - 1.1}] m1]
        lappend top [list $nt $x [expr {$cy + $hl + 1.1}] m1]
        incr i
    }
    return [list $bottom $top]
}


proc nets_of {terms} {lsort -unique [lmap t $terms {lindex $t 0}]}

# a side column for each net (net to x): the first at x_first, each next one step further
proc column_xs {nets x_first step} {
    set col [dict create]
    set i 0
    foreach n $nets {dict set col $n [expr {$x_first + $i * $step}]; incr i}
    return $col
}

# channel exits on side columns, from the dicts ::left_col and ::right_col (net to x)
proc exits_for {nets} {
    set e {}
    foreach n $nets {
        foreach side {::left_col ::right_col} {
            if {[info exists $side] && [dict exists [set $side] $n]} {
                lappend e $n [dict get [set $side] $n]
            }
        }
    }
    return $e
}

# a channel whose exits are the side columns of its own nets
proc route_channel {name terms y0 dir} {channel $name $terms [exits_for [nets_of $terms]] $y0 $dir}

# a device row's two channels: its source and drain terms on the side that sddir points to, its
# gates on the other, each 0.3 um beyond the row's half height; their track counts, sd first
proc row_channels {name sd gate cy half sddir} {
    list [route_channel ${name}_sd $sd [expr {$cy + $sddir * ($half + 0.3)}] $sddir] \
        [route_channel ${name}_g $gate [expr {$cy - $sddir * ($half + 0.3)}] [expr {-$sddir}]]
}

# the metal2 levels that a channel of these terms takes
proc track_count {terms} {lindex [levels $terms [exits_for [nets_of $terms]]] 0}

# join each net's channel exits that share an x with a metal3 column
proc columns {} {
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
}

# ---------------------------------------------------------------------------
# Via stacks and rings through the kit's own drawing procedures

set ::metals {locali metal1 metal2 metal3 metal4 metal5}

# contacts from one conductor up to another, centred on x y, each cut the box w by h
proc stack {x y from to {w 0.4} {h 0.4}} {
    set lo [lsearch $::metals $from]
    set hi [lsearch $::metals $to]
    if {$lo < 0 || $hi < 0 || $hi <= $lo} {error "stack: no way from $from to $to"}
    set draw {sky130::mcon_draw sky130::via1_draw sky130::via2_draw sky130::via3_draw sky130::via4_draw}
    set least {0.17 0.26 0.28 0.32 1.18}
    for {set i $lo} {$i < $hi} {incr i} {
        set hw [expr {max($w, [lindex $least $i]) / 2.0}]
        set hh [expr {max($h, [lindex $least $i]) / 2.0}]
        box [expr {$x - $hw}]um [expr {$y - $hh}]um [expr {$x + $hw}]um [expr {$y + $hh}]um
        [lindex $draw $i]
    }
}

# Guard ring whose contact centre lines are the rectangle x1 y1 x2 y2, strapped in metal1.
# A p ring ties the substrate; an n ring needs its n-well, which the caller paints.
proc ring {kind x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    if {$kind eq "p"} {
        sky130::subconn_guard_draw
    } else {
        tech unlock *
        sky130::guard_ring_draw nsc nsd
        tech revert
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect metal1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
    }
}

# Tie a ring to a net wherever one of that net's tracks crosses the ring's side at x,
# between the ring's y1 and y2
proc tie_ring {x net y1 y2} {
    foreach t $::tracks {
        lassign $t channel name a b y
        if {$name eq $net && $a < $x && $b > $x && $y > $y1 && $y < $y2} {via1 $x $y}
    }
}

# A metal4 drop from a MIM's top-plate strap at ytop to a via3 kept 1.8 below the plate's lower
# edge ycap, for the spacing of metal3 to a bottom plate; returns the via's y
proc plate_down {x ytop ycap} {
    set yv [expr {$ycap - 1.8}]
    rect metal4 [expr {$x - 0.24}] $ytop [expr {$x + 0.24}] [expr {$yv - 0.25}]
    via3 $x $yv
    return $yv
}

# ---------------------------------------------------------------------------
# Boundary pins and supply straps. Every pin is a metal3 shape whose outer side lies on the
# cell's boundary, so the level above reaches each port from outside on one metal.

set ::pin_layer metal3
set ::pin_index 0

# the drawn extent in um: {x1 y1 x2 y2}
proc extent {} {
    set mode [lindex [units] 0]
    units internal
    select top cell
    set b [box values]
    select clear
    units $mode
    return [lmap v $b {expr {[magic::i2u $v]}}]
}

# Set the boundary that pins are drawn to, a margin outside what is drawn so far. Call it
# once every device and route is in place.
proc boundary {{margin 1.0}} {
    lassign [extent] x1 y1 x2 y2
    set ::edge [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    return $::edge
}

# A metal3 run from a point of the net (which already holds metal3 there) straight out to
# the boundary on side w, e, s or n, ending in a labelled pin shape. Ports are numbered in
# the order of the calls, which must follow the schematic's port order.
proc edge_pin {name side x y {width 0.4}} {
    lassign $::edge ex1 ey1 ex2 ey2
    set h [expr {$width / 2.0}]
    switch -- $side {
        w {set run [list $ex1 [expr {$y - $h}] $x [expr {$y + $h}]]
           set shape [list $ex1 [expr {$y - $h}] [expr {$ex1 + 1.0}] [expr {$y + $h}]]}
        e {set run [list $x [expr {$y - $h}] $ex2 [expr {$y + $h}]]
           set shape [list [expr {$ex2 - 1.0}] [expr {$y - $h}] $ex2 [expr {$y + $h}]]}
        s {set run [list [expr {$x - $h}] $ey1 [expr {$x + $h}] $y]
           set shape [list [expr {$x - $h}] $ey1 [expr {$x + $h}] [expr {$ey1 + 1.0}]]}
        n {set run [list [expr {$x - $h}] $y [expr {$x + $h}] $ey2]
           set shape [list [expr {$x - $h}] [expr {$ey2 - 1.0}] [expr {$x + $h}] $ey2]}
        default {error "edge_pin: side $side"}
    }
    rect $::pin_layer {*}$run
    lassign $shape a b c d
    box ${a}um ${b}um ${c}um ${d}um
    label $name c $::pin_layer
    port make [incr ::pin_index]
}

# where a net's first metal3 column starts at its bottom: {x y}
proc column_foot {net} {
    set points [dict get $::exits $net]
    set x [lindex $points 0 0]
    set ys [lmap p $points {expr {[lindex $p 0] == $x ? [lindex $p 1] : 1e9}}]
    return [list $x [tcl::mathfunc::min {*}$ys]]
}

# the first end of a net's first channel track, with a via2 up to metal3: {x y}
proc track_start {net} {
    foreach t $::tracks {
        lassign $t channel name a b y
        if {$name eq $net} {
            via2 $a $y
            return [list $a $y]
        }
    }
    error "no track for $net"
}

# A supply strap: a horizontal rail across the whole boundary, between y1 and y2
proc strap {layer y1 y2} {
    lassign $::edge ex1 ey1 ex2 ey2
    rect $layer $ex1 $y1 $ex2 $y2
}

# ---------------------------------------------------------------------------
# Check the rules and write the GDS named by LAYOUT_GDS

proc finish {cell} {
    units internal
    select top cell
    drc on
    drc check
    drc catchup
    puts "$cell: Magic DRC count [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts "drc: $why at [lmap v [lindex $boxes 0] {magic::i2u $v}]"
    }
    box values 0 0 0 0
    gds write $::env(LAYOUT_GDS)
    quit -noprompt
}
