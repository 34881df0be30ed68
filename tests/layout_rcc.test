# layout/place_rcc.tcl tests: the geometry of the rcc layout

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root layout place_rcc.tcl]

proc case {name} {
    set f [open [file join $::root tests cases $name]]
    set t [read $f]
    close $f
    return $t
}

test mag-rects {rectangles of one layer come back in um} -body {
    rccgeo::mag_rects [case layout_mos.mag] psubdiff
} -result {{-0.875 0.755 0.875 0.925} {-0.875 -0.925 0.875 -0.755}}

test mag-garbled {a text without magscale is refused} -body {
    rccgeo::mag_rects [case layout_garbled.mag] metal1
} -returnCodes error -match glob -result {*magscale*}

test mos-terms {a one-finger device gives its strips left and right and its gate pad below} -body {
    set t [rccgeo::mos_terms [rccgeo::mag_rects [case layout_mos.mag] metal1] bottom]
    list [dict get $t left] [dict get $t right] [dict get $t gate]
} -result {{-0.335 -0.055 -0.105 0.365} {0.105 -0.055 0.335 0.365} {-0.145 -0.445 0.145 -0.215}}

test mos-terms-count {metal1 that is not one finger is refused} -body {
    rccgeo::mos_terms {{0 0 1 1}} bottom
} -returnCodes error -match glob -result {*3 metal1 groups*}

test mirror-pins {a flipped instance at the mirrored place has mirrored pins} -body {
    set pins {inp {40 14} out {40 24}}
    set a [rccgeo::place_pins $pins 40 10 5 0]
    set b [rccgeo::place_pins $pins 40 62 5 1]
    list $a $b [rccgeo::pins_mirrored $a $b 56]
} -result {{inp {50 19} out {50 29}} {inp {62 19} out {62 29}} 1}

test mirror-pins-shifted {one instance a grid step off is not mirrored} -body {
    set pins {inp {40 14}}
    rccgeo::pins_mirrored [rccgeo::place_pins $pins 40 10 5 0] \
        [rccgeo::place_pins $pins 40 62.005 5 1] 56
} -result 0

test place-pins-garbled {a pin outside the cell is refused} -body {
    rccgeo::place_pins {inp {41 14}} 40 0 0 1
} -returnCodes error -match glob -result {*outside*}

test flip-pins-y {a cell turned upside down puts a pin near its top near its bottom} -body {
    rccgeo::flip_pins_y {inp {40 30.5} nb {40 4.5}} 35.0
} -result {inp {40 4.5} nb {40 30.5}}

test flip-pins-y-garbled {a pin above the cell is refused} -body {
    rccgeo::flip_pins_y {inp {40 36}} 35.0
} -returnCodes error -match glob -result {*outside*}

test equal-routes {mirrored L-shaped routes are equally long} -body {
    rccgeo::check_equal_routes inp {{50 19} {53 19} {53 2}} {{62 19} {59 19} {59 2}}
} -result 20.0

test unequal-routes {a route one column further out is reported} -body {
    rccgeo::check_equal_routes inp {{50 19} {53 19} {53 2}} {{62 19} {58 19} {58 2}}
} -returnCodes error -match glob -result {routes of inp differ*}

test diagonal-route {a diagonal segment is refused} -body {
    rccgeo::route_length {{0 0} {1 1}}
} -returnCodes error -match glob -result {*diagonal*}

test chopper-order {the replica half is the sensing half mirrored} -body {
    set cp {c1 c5 c2 c6 c3 c7 c4 c8}
    set o [rccgeo::mirrored_order {c1 c2 c3 c4} $cp]
    list $o [rccgeo::order_is_mirrored $o $cp]
} -result {{c1 c2 c3 c4 c8 c7 c6 c5} 1}

test chopper-order-swapped {two replica switches swapped break the mirror} -body {
    rccgeo::order_is_mirrored {c1 c2 c3 c4 c8 c7 c5 c6} {c1 c5 c2 c6 c3 c7 c4 c8}
} -result 0

test chopper-order-missing {a switch without a counterpart is refused} -body {
    rccgeo::mirrored_order {c1 c2} {c1 c5}
} -returnCodes error -match glob -result {*c2 has no counterpart*}

test wires-apart {wires of two nets 0.14 apart pass, 0.13 apart fail} -body {
    list [rccgeo::check_wires {{a 0 0 0.3 5} {b 0.44 0 0.74 5}} 0.14] \
        [catch {rccgeo::check_wires {{a 0 0 0.3 5} {b 0.43 0 0.73 5}} 0.14}]
} -result {1 1}

test wires-same-net {wires of one net may overlap} -body {
    rccgeo::check_wires {{a 0 0 0.3 5} {a 0.1 2 0.4 8}} 0.14
} -result 1

test wires-garbled {a wire with three coordinates is refused} -body {
    rccgeo::check_wires {{a 0 0 0.3}} 0.14
} -returnCodes error -match glob -result {*bad wire*}

cleanupTests
