# layout/place.tcl tests: the pure geometry of comp's layout

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root layout place.tcl]

test order {the pair's order gives A and B four fingers each} -body {
    place::fingers ABBAABBA
} -result {A B B A A B B A}

test centroid {A and B of ABBAABBA share their centroid} -body {
    place::centroid ABBAABBA
} -result {A 3.5 B 3.5}

test centroid-off {AABB puts the centroids two pitches apart} -body {
    place::centroid AABB
} -result {A 0.5 B 2.5}

test strips {ABBAABBA shares each drain within a device and every source} -body {
    place::strips ABBAABBA
} -result {dA S dB S dA S dB S dA}

test strips-clash {ABAB would make A and B share a drain} -body {
    place::strips ABAB
} -returnCodes error -match glob -result {*share a drain*}

test unknown {an unknown device letter fails} -body {
    place::fingers ABCA
} -returnCodes error -match glob -result {*unknown device 'C'*}

test odd {an odd finger count fails} -body {
    place::fingers ABA
} -returnCodes error -match glob -result {*odd finger count 3*}

test unequal {unequal finger counts fail} -body {
    place::fingers AAAB
} -returnCodes error -match glob -result {*A has 3 of 4*}

test empty {an empty order fails} -body {
    place::fingers ""
} -returnCodes error -match glob -result {*empty*}

test pitch {a finger of 1 um repeats every 1.29 um} -body {
    list [place::pitch 1] [place::pitch 0.5] [place::width 1 8] [place::width 0.15 1]
} -result {1.290 0.790 10.610 0.730}

test gates {the outer gates and diffusions of eight 1 um fingers about x = 0} -body {
    list [place::gate_x 1 8 0] [place::gate_x 1 8 7] [place::strip_x 1 8 0] [place::strip_x 1 8 8]
} -result {-4.515 4.515 -5.160 5.160}

test gate-range {a gate outside the device fails} -body {
    place::gate_x 1 8 8
} -returnCodes error -match glob -result {*outside 0..7*}

test bad-length {a gate length that is no number fails} -body {
    place::pitch abc
} -returnCodes error -match glob -result {*not positive*}

test bad-nf {a finger count of zero fails} -body {
    place::width 1 0
} -returnCodes error -match glob -result {*not a positive integer*}

test row {three devices with gaps} -body {
    place::row 1.2 {1.58 10.61 1.58} {0.8 0.8}
} -result {1.200 3.580 14.990}

test row-gaps {a row with a gap missing fails} -body {
    place::row 0 {1 2 3} {0.5}
} -returnCodes error -match glob -result {*need 2 gaps*}

cleanupTests
