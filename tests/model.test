# the timed model and its bench in Icarus: known parameters give known clocks

package require tcltest
namespace import tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts modelparam.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests model]
file mkdir $work

# run the model bench with parameter overrides; returns its output
proc model_bench {args} {
    global work
    return [modelparam::icarus [file join $work tb.vvp] $args]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# 0.5 V * 2.5 pF / 10 uA = 125 ns a half: 4.000 MHz
set nominal {VREF 0.5 I 10e-6 C 2.5e-12 STEP 0.38 V_OFF 0.0 T_DEL 0.0 T_START 1e-6 VREF_IN 0.5}

test model-nominal {125 ns half-periods give 4.000 MHz} -body {
    format %.5f [figure [model_bench {*}$nominal] f_mhz]
} -result 4.00000

test model-code {one code up is one step faster} -body {
    format %.5f [figure [model_bench {*}$nominal CODE 65] f_mhz]
} -result 4.01520

test model-residual {a -10 mV offset and a 1 ns delay: 122.5 ns + 1 ns a half} -body {
    format %.5f [figure [model_bench {*}[dict replace $nominal V_OFF -0.01 T_DEL 1e-9]] f_mhz]
} -result 4.04858

test model-vref {vref cancels from the ramp: 0.45 V gives 4.000 MHz too} -body {
    format %.5f [figure [model_bench {*}[dict replace $nominal VREF_IN 0.45]] f_mhz]
} -result 4.00000

test model-start {the first edge comes T_START after en} -body {
    format %.4f [figure [model_bench {*}[dict replace $nominal T_START 2.5e-6]] t_first_us]
} -result 2.5000

test model-supply {below its lowest supply the model gives no clock and its bench fails} -body {
    model_bench {*}$nominal VDD_IN 1.2
} -returnCodes error -match glob -result {*no clock within 1 ms*}

cleanupTests
