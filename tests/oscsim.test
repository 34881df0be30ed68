# oscsim.tcl tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts oscsim.tcl]

proc case {name} {
    return [file join [file dirname [file normalize [info script]]] cases $name]
}

test taps-read {128 tap voltages read back from a log} -body {
    set taps [oscsim::read_taps [case taps_ok.log]]
    list [llength $taps] [format %.4f [lindex $taps 64]]
} -result {128 0.5000}

test taps-missing {a log without one tap fails} -body {
    oscsim::read_taps [case taps_missing.log]
} -returnCodes error -match glob -result {*no tap 77*}

test code-table {frequency follows 1/R below the tap: code 65 is one step above 64} -body {
    set codes [oscsim::code_table 3.98 [oscsim::read_taps [case taps_ok.log]]]
    list [format %.4f [lindex $codes 64]] [format %.5f [expr {[lindex $codes 65] / [lindex $codes 64]}]] \
        [expr {[lindex $codes 0] < [lindex $codes 127]}]
} -result {3.9800 1.00385 1}

test code-nearest {4.00 MHz from 3.98 MHz at code 64 is code 65, not 63} -body {
    measure::nearest [oscsim::code_table 3.98 [oscsim::read_taps [case taps_ok.log]]] 4.0
} -result 65

test code-table-bad {a tap at or below 0 V fails} -body {
    oscsim::code_table 4.0 [lrepeat 128 0.0]
} -returnCodes error -match glob -result {*a tap at*}

test pwl-steps {levels change at the segment boundaries with the given ramp} -body {
    oscsim::pwl {1.8 1.62} {3e-6 2e-6} 300e-9
} -result {pwl(0 1.8 3e-06 1.8 3.3e-06 1.62)}

test pwl-delay {a delayed source starts low and rises after the delay} -body {
    oscsim::pwl {1.8} {3e-6} 300e-9 20e-9
} -result {pwl(0 0 2e-08 0 2.1e-08 1.8)}

test run-outside {a run outside signoff fails} -body {
    unset -nocomplain ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    oscsim::run nothing
} -returnCodes error -match glob -result {*run this under signoff*}

test preset-process {the slow process starts from a lower threshold than the fast one} -body {
    set ::env(SIGNOFF_PROCESS) ss
    set slow [oscsim::preset_threshold]
    set ::env(SIGNOFF_PROCESS) ff
    set fast [oscsim::preset_threshold]
    set ::env(SIGNOFF_PROCESS) sf
    list $slow $fast [oscsim::preset_threshold]
} -result {0.447 0.454 0.452}

test lengths-process {the slow process runs longer than the typical one} -body {
    set ::env(SIGNOFF_PROCESS) ss
    set slow [oscsim::lengths]
    set ::env(SIGNOFF_PROCESS) tt
    list $slow [oscsim::lengths] $oscsim::first_us
} -result {{2.6 1.8} {2.0 1.8} 2.0}

test preset-outside {a preset without a process fails} -body {
    unset -nocomplain ::env(SIGNOFF_PROCESS)
    oscsim::preset_threshold
} -returnCodes error -match glob -result {*SIGNOFF_PROCESS is not set*}

cleanupTests
