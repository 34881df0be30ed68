# rcc layout: pure geometry, sourced by layout/rcc.tcl and tested in plain tclsh
# (tests/layout_rcc.test). Lengths are in um; a rectangle is {x1 y1 x2 y2}.

namespace eval rccgeo {}

# round to the 5 nm grid of the kit's Magic database
proc rccgeo::snap {v} {
    if {![string is double -strict $v]} { error "snap: not a number: $v" }
    return [expr {round($v * 200.0) / 200.0}]
}

proc rccgeo::check_rect {r} {
    if {[llength $r] != 4} { error "not a rectangle: $r" }
    foreach v $r {
        if {![string is double -strict $v]} { error "not a rectangle: $r" }
    }
    lassign $r x1 y1 x2 y2
    if {$x2 < $x1 || $y2 < $y1} { error "rectangle with negative size: $r" }
}

# rectangles of one layer in the text of a .mag file, in um
proc rccgeo::mag_rects {text layer} {
    set scale 0
    set rects {}
    set in 0
    foreach line [split $text \n] {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> num den]} {
            # one internal unit is num/den lambda; lambda is 10 nm in sky130A
            set scale [expr {0.01 * $num / double($den)}]
        } elseif {[regexp {^<< (\S+) >>} $line -> name]} {
            set in [expr {$name eq $layer}]
        } elseif {$in && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> a b c d]} {
            if {$scale == 0} { error "mag_rects: no magscale line before the rectangles" }
            lappend rects [list [expr {$a * $scale}] [expr {$b * $scale}] \
                               [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    if {$scale == 0} { error "mag_rects: not a .mag text (no magscale line)" }
    return $rects
}

proc rccgeo::bbox {rects} {
    if {[llength $rects] == 0} { error "bbox of no rectangles" }
    set first 1
    foreach r $rects {
        check_rect $r
        lassign $r a b c d
        if {$first} {
            lassign $r x1 y1 x2 y2
            set first 0
        } else {
            set x1 [expr {min($x1, $a)}]
            set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]
            set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# two rectangles that overlap or touch
proc rccgeo::touch {r s} {
    lassign $r a1 b1 a2 b2
    lassign $s c1 d1 c2 d2
    return [expr {$a1 <= $c2 && $c1 <= $a2 && $b1 <= $d2 && $d1 <= $b2}]
}

proc rccgeo::uf_root {arr i} {
    upvar $arr up
    while {$up($i) != $i} { set i $up($i) }
    return $i
}

# join touching rectangles into groups; returns the bounding box of each group, sorted
# by x, then y
proc rccgeo::merge_groups {rects} {
    foreach r $rects { check_rect $r }
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} { set up($i) $i }
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            if {[touch [lindex $rects $i] [lindex $rects $j]]} {
                set up([uf_root up $j]) [uf_root up $i]
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} {
        dict lappend groups [uf_root up $i] [lindex $rects $i]
    }
    set boxes {}
    dict for {k members} $groups { lappend boxes [bbox $members] }
    return [lsort -real -index 0 [lsort -real -index 1 $boxes]]
}

# the terminals of a one-finger MOS from its metal1: the gate pad is the group furthest
# towards gateside (bottom or top), the left and right groups are the diffusion strips.
# Returns a dict with left, right and gate rectangles.
proc rccgeo::mos_terms {m1rects gateside} {
    set groups [merge_groups $m1rects]
    if {[llength $groups] != 3} {
        error "mos_terms: expected 3 metal1 groups (one finger), found [llength $groups]"
    }
    set byy [lsort -real -index 1 $groups]
    switch -- $gateside {
        bottom { set gate [lindex $byy 0]; set rest [lrange $byy 1 end] }
        top    { set gate [lindex $byy end]; set rest [lrange $byy 0 end-1] }
        default { error "mos_terms: gate side must be bottom or top, not $gateside" }
    }
    set rest [lsort -real -index 0 $rest]
    return [dict create left [lindex $rest 0] right [lindex $rest 1] gate $gate]
}

# mirror a point's x about a vertical axis
proc rccgeo::mirror_x {x axis} {
    foreach v [list $x $axis] {
        if {![string is double -strict $v]} { error "mirror_x: not a number: $v" }
    }
    return [expr {2.0 * $axis - $x}]
}

# pin positions of an instance of a cell that is wide w, placed with its lower left at
# (x0, y0), flipped left-right when flip is 1. pins is a dict name -> {x y} in the cell.
proc rccgeo::place_pins {pins w x0 y0 flip} {
    if {![string is double -strict $w] || $w <= 0} { error "place_pins: bad width $w" }
    if {$flip ni {0 1}} { error "place_pins: flip must be 0 or 1, not $flip" }
    set out [dict create]
    dict for {name p} $pins {
        if {[llength $p] != 2} { error "place_pins: pin $name has no {x y}: $p" }
        lassign $p x y
        if {$x < 0 || $x > $w} { error "place_pins: pin $name at x $x lies outside the cell" }
        if {$flip} { set x [expr {$w - $x}] }
        dict set out $name [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
    }
    return $out
}

# pins of a cell that is high h, turned upside down: y becomes h - y
proc rccgeo::flip_pins_y {pins h} {
    if {![string is double -strict $h] || $h <= 0} { error "flip_pins_y: bad height $h" }
    set out [dict create]
    dict for {name p} $pins {
        if {[llength $p] != 2} { error "flip_pins_y: pin $name has no {x y}: $p" }
        lassign $p x y
        if {$y < 0 || $y > $h} { error "flip_pins_y: pin $name at y $y lies outside the cell" }
        dict set out $name [list $x [expr {$h - $y}]]
    }
    return $out
}

# 1 when every pin of a is the mirror image of the same pin of b about the axis
proc rccgeo::pins_mirrored {a b axis {tol 0.001}} {
    if {[lsort [dict keys $a]] ne [lsort [dict keys $b]]} {
        error "pins_mirrored: the two instances have different pins"
    }
    dict for {name p} $a {
        lassign $p xa ya
        lassign [dict get $b $name] xb yb
        if {abs([mirror_x $xa $axis] - $xb) > $tol || abs($ya - $yb) > $tol} { return 0 }
    }
    return 1
}

# length of a wire given as its corner points {x y} {x y} ...; segments are straight
# (horizontal or vertical)
proc rccgeo::route_length {points} {
    if {[llength $points] < 2} { error "route_length: a route needs two points at least" }
    set len 0.0
    set prev {}
    foreach p $points {
        if {[llength $p] != 2 || ![string is double -strict [lindex $p 0]]
            || ![string is double -strict [lindex $p 1]]} {
            error "route_length: bad point $p"
        }
        if {$prev ne {}} {
            lassign $prev x1 y1
            lassign $p x2 y2
            if {$x1 != $x2 && $y1 != $y2} { error "route_length: diagonal segment $prev $p" }
            set len [expr {$len + abs($x2 - $x1) + abs($y2 - $y1)}]
        }
        set prev $p
    }
    return $len
}

# error unless the two routes are equally long within tol um
proc rccgeo::check_equal_routes {name a b {tol 0.001}} {
    set la [route_length $a]
    set lb [route_length $b]
    if {abs($la - $lb) > $tol} {
        error "routes of $name differ: [format %.3f $la] um against [format %.3f $lb] um"
    }
    return $la
}

# the chopper's row order, left to right: the sensing switches on the left, the replica's
# counterparts in mirrored order on the right, so that each switch sits at the same
# distance from the axis as its counterpart. left is the outer-to-inner order of the left
# half; counterpart maps each left switch to its replica switch.
proc rccgeo::mirrored_order {left counterpart} {
    if {[llength $left] == 0} { error "mirrored_order: no switches" }
    set right {}
    foreach sw $left {
        if {![dict exists $counterpart $sw]} { error "mirrored_order: $sw has no counterpart" }
        set right [linsert $right 0 [dict get $counterpart $sw]]
    }
    set all [concat $left $right]
    if {[llength [lsort -unique $all]] != [llength $all]} {
        error "mirrored_order: a switch appears twice in $all"
    }
    return $all
}

# 1 when position i and position n-1-i of order are counterparts for every i
proc rccgeo::order_is_mirrored {order counterpart} {
    set n [llength $order]
    if {$n == 0 || $n % 2} { error "order_is_mirrored: needs an even, non-empty row" }
    for {set i 0} {$i < $n / 2} {incr i} {
        set a [lindex $order $i]
        set b [lindex $order end-$i]
        if {![dict exists $counterpart $a] || [dict get $counterpart $a] ne $b} { return 0 }
    }
    return 1
}

# straight wires on one layer: each is {net x1 y1 x2 y2}. Error when two wires of
# different nets come closer than space (they may touch or overlap only on one net).
proc rccgeo::check_wires {wires space} {
    set n [llength $wires]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $wires $i]
        if {[llength $a] != 5} { error "check_wires: bad wire $a" }
        check_rect [lrange $a 1 4]
    }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $wires $i] na a1 b1 a2 b2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $wires $j] nb c1 d1 c2 d2
            if {$na eq $nb} continue
            set dx [expr {max($c1 - $a2, $a1 - $c2)}]
            set dy [expr {max($d1 - $b2, $b1 - $d2)}]
            if {$dx < $space - 1e-9 && $dy < $space - 1e-9} {
                error "wires of $na and $nb too close: {$a1 $b1 $a2 $b2} and {$c1 $d1 $c2 $d2}"
            }
        }
    }
    return 1
}
