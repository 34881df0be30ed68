# v2i_string.tcl tests: the resistor model, the geometric design, reading and writing the schematic

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts v2i_string.tcl]

proc case {name} {
    return [file join [file dirname [file normalize [info script]]] cases $name]
}

# a copy of the small string with three segments and two bottom units
proc small_string {} {
    set copy [file join [tcltest::temporaryDirectory] v2i_str_[pid].sch]
    file copy -force [case v2i_str_small.sch] $copy
    set v2i_string::segments 3
    set v2i_string::bottoms 2
    return $copy
}

# the small string's copy with one piece of its text replaced
proc edited_string {from to} {
    set copy [small_string]
    set text [measure::read_text $copy]
    regsub $from $text $to text
    set f [open $copy w]
    puts -nonewline $f $text
    close $f
    return $copy
}

proc full_string {} {
    set v2i_string::segments 127
    set v2i_string::bottoms 12
}

# W=1 L=10: 325 * 10.247 / 0.999 + 345.8312 / 1.1548
test ohms-known {body and head of a res_high_po at typical} -body {
    format %.2f [v2i_string::ohms 1 10]
} -result 3633.08

test ohms-width {twice the width about halves a long resistor} -body {
    set ratio [expr {[v2i_string::ohms 1 100] / [v2i_string::ohms 2.001 100]}]
    expr {$ratio > 1.95 && $ratio < 2.05}
} -result 1

test ohms-narrow {a width the formula does not hold for fails} -body {
    v2i_string::ohms 0.35 10
} -returnCodes error -match glob -result {*no model here*}

test length-inverse {length undoes ohms} -body {
    format %.4f [v2i_string::length 1.41 [v2i_string::ohms 1.41 2.5]]
} -result 2.5000

test length-narrow {a width the formula does not hold for fails for a length too} -body {
    v2i_string::length 0.35 1000
} -returnCodes error -match glob -result {*no model here*}

test length-short {a resistance under 1 um of body fails} -body {
    v2i_string::length 1.41 300
} -returnCodes error -match glob -result {*under 1 um*}

# a step of 0.4 % over 127 segments spans 1.004^127 = 1.6603; one of 0.8 % would span 2.76
test design-span {the full string spans the step to the power of the segments, from about the resistance asked} -body {
    full_string
    set taps [v2i_string::taps {*}[v2i_string::design 250e3 0.4]]
    list [expr {abs([lindex $taps 0] / 250e3 - 1.0) < 0.002}] \
        [format %.4f [expr {[lindex $taps 0] / [lindex $taps end]}]] [llength $taps]
} -result {1 1.6603 128}

test design-steps {every step lies within 0.002 % of 0.4 %, and each code lowers the resistance} -body {
    full_string
    set taps [v2i_string::taps {*}[v2i_string::design 250e3 0.4]]
    set worst 0.0
    foreach high [lrange $taps 0 end-1] low [lrange $taps 1 end] {
        set step [expr {100.0 * ($high / $low - 1.0)}]
        set worst [expr {max($worst, abs($step - 0.4))}]
    }
    expr {$worst < 0.002}
} -result 1

test design-order {the top segment is the longest and the one above the bottom the shortest} -body {
    full_string
    lassign [v2i_string::design 250e3 0.4] lengths bottom
    list [expr {[lindex $lengths 0] > [lindex $lengths end]}] \
        [expr {[lindex [lsort -real $lengths] end] == [lindex $lengths 0]}]
} -result {1 1}

test load-small {the small string's lengths} -body {
    set copy [small_string]
    set result [v2i_string::load $copy]
    file delete $copy
    full_string
    set result
} -result {{3.05 2.05 1.05} 20}

test store-small {written lengths read back, with the notes} -body {
    set copy [small_string]
    v2i_string::store $copy {2.5 2.25 2} 18.5 0.4
    set result [v2i_string::load $copy]
    set text [measure::read_text $copy]
    file delete $copy
    full_string
    list $result [string match "*step 0.4000 % a code, lengths written by*" $text] \
        [string match "*bottom: 2 x 18.5 um at W = 1 um, 37 um2 of body\}*" $text]
} -result {{{2.5 2.25 2} 18.5} 1 1}

test load-missing {a string without its last segment fails} -body {
    set copy [edited_string {name=R3 } {name=R9 }]
    catch {v2i_string::load $copy} message
    file delete $copy
    full_string
    set message
} -match glob -result {*no segment R3*}

test load-unequal {bottom units of unequal length fail} -body {
    set copy [edited_string {name=RB2 W=1 L=20 } {name=RB2 W=1 L=21 }]
    catch {v2i_string::load $copy} message
    file delete $copy
    full_string
    set message
} -match glob -result {*unequal length*}

test load-no-file {a missing schematic fails} -body {
    v2i_string::load [case no_such_string.sch]
} -returnCodes error -match glob -result {*cannot read*no_such_string.sch}

cleanupTests
