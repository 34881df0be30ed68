# place.tcl: pure geometry for the comparator's layout, no Magic commands.
# Lengths are in um; the kit's generators draw on a 0.005 um grid.

namespace eval place {
    # contacted diffusion between two gates of a multi-finger device drawn by the
    # kit's generator: 0.17 um contact and 0.06 um to the gate on each side
    variable sd 0.29
    variable grid 0.005
}

# round a length to the drawing grid
proc place::snap {v} {
    variable grid
    if {![string is double -strict $v]} {error "snap: '$v' is not a number"}
    return [format %.3f [expr {round($v / $grid) * $grid}]]
}

# finger pitch of a multi-finger device with gate length l: gate plus one contacted
# diffusion
proc place::pitch {l} {
    variable sd
    if {![string is double -strict $l] || $l <= 0} {error "pitch: gate length '$l' is not positive"}
    return [snap [expr {$l + $sd}]]
}

# width of the diffusion of nf fingers of length l, with a contacted diffusion at each end
proc place::width {l nf} {
    variable sd
    if {![string is integer -strict $nf] || $nf < 1} {error "width: finger count '$nf' is not a positive integer"}
    return [snap [expr {$nf * [pitch $l] + $sd}]]
}

# centre of gate i (0 at the left) and of diffusion j (0 at the left) of nf fingers
# centred on x = 0
proc place::gate_x {l nf i} {
    if {$i < 0 || $i >= $nf} {error "gate_x: gate $i is outside 0..[expr {$nf - 1}]"}
    return [snap [expr {($i - ($nf - 1) / 2.0) * [pitch $l]}]]
}
proc place::strip_x {l nf j} {
    if {$j < 0 || $j > $nf} {error "strip_x: diffusion $j is outside 0..$nf"}
    return [snap [expr {($j - $nf / 2.0) * [pitch $l]}]]
}

# check a common-centroid finger order of the two devices A and B and return it as a
# list; the count of fingers must be even and each device must have half of them
proc place::fingers {order} {
    if {$order eq ""} {error "fingers: empty order"}
    set f [split $order ""]
    foreach c $f {
        if {$c ni {A B}} {error "fingers: unknown device '$c' in '$order'"}
    }
    if {[llength $f] % 2} {error "fingers: odd finger count [llength $f] in '$order'"}
    set na [llength [lsearch -all $f A]]
    if {2 * $na != [llength $f]} {error "fingers: A has $na of [llength $f] fingers in '$order'"}
    return $f
}

# centroid of each device's gates in finger pitches from the first gate
proc place::centroid {order} {
    set f [fingers $order]
    set sum [dict create A 0 B 0]
    set i 0
    foreach c $f {
        dict incr sum $c $i
        incr i
    }
    set n [expr {[llength $f] / 2.0}]
    return [dict create A [expr {[dict get $sum A] / $n}] B [expr {[dict get $sum B] / $n}]]
}

# nets of the diffusions of a pair with a common source S drawn as one row of shared
# diffusions: the fingers alternate drain-source and source-drain, so every second
# diffusion is a drain (dA or dB) and both fingers beside it must be of one device
proc place::strips {order} {
    set f [fingers $order]
    set out [list d[lindex $f 0]]
    for {set j 1} {$j < [llength $f]} {incr j} {
        if {$j % 2} {
            lappend out S
        } else {
            set a [lindex $f [expr {$j - 1}]]
            set b [lindex $f $j]
            if {$a ne $b} {error "strips: fingers [expr {$j - 1}] and $j ($a, $b) would share a drain"}
            lappend out d$a
        }
    }
    lappend out d[lindex $f end]
    return $out
}

# left edges of devices of the given widths in a row from x0 with gaps between them
proc place::row {x0 widths gaps} {
    if {[llength $gaps] != [llength $widths] - 1} {
        error "row: [llength $widths] devices need [expr {[llength $widths] - 1}] gaps, not [llength $gaps]"
    }
    set x $x0
    set out {}
    foreach w $widths g [concat $gaps 0] {
        lappend out [snap $x]
        set x [expr {$x + $w + $g}]
    }
    return $out
}
