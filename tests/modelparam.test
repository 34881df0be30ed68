# modelparam.tcl tests: the timed model's parameters from known waveforms

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts modelparam.tcl]

# a ramp at slope (V/s) starting at t0 from v0, sampled every step up to tend
proc ramp {t0 v0 slope step tend} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $tend} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {$t < $t0 ? $v0 : $v0 + $slope * ($t - $t0)}]
    }
    return [list $times $values]
}

# a switch that rises at t through 1 V
proc step_up {times t} {
    return [lmap x $times {expr {$x < $t ? 0.0 : 1.8}}]
}

test ramp-time {a 4 mV/ns ramp from its switch at 10 ns reaches 0.5 V 125 ns later} -body {
    lassign [ramp 10e-9 0.0 4e6 0.1e-9 200e-9] t v
    lassign [modelparam::ramp_time $t $v [step_up $t 10e-9] 0.5 1.8 0] t0 dt
    format "%.3g %.4g" $t0 $dt
} -result {1e-08 1.25e-07}

test ramp-time-pedestal {a 10 mV pedestal at the switch shortens the ramp by 2.5 ns} -body {
    lassign [ramp 10e-9 0.01 4e6 0.1e-9 200e-9] t v
    set v [lmap x $t y $v {expr {$x < 10e-9 ? 0.0 : $y}}]
    lassign [modelparam::ramp_time $t $v [step_up $t 10e-9] 0.5 1.8 0] t0 dt
    format %.4g $dt
} -result 1.225e-07

test ramp-time-never {a ramp that never reaches vref fails} -body {
    lassign [ramp 10e-9 0.0 1e6 0.1e-9 200e-9] t v
    modelparam::ramp_time $t $v [step_up $t 10e-9] 0.5 1.8 0
} -returnCodes error -match glob -result {*no rise crossing of 0.5*}

test slope-rising {the slope of a 3.8 mV/ns ramp} -body {
    lassign [ramp 5e-9 0.0 3.8e6 0.1e-9 200e-9] t v
    format %.4g [modelparam::slope $t $v 0.1 0.4]
} -result 3.8e+06

test slope-falling {a falling ramp gives a negative slope} -body {
    lassign [ramp 5e-9 0.5 -1.5e6 0.1e-9 100e-9] t v
    format %.4g [modelparam::slope $t $v 0.45 0.4]
} -result -1.5e+06

test slope-last {of two ramps the last whole one counts} -body {
    set t {}
    set v {}
    for {set i 0} {$i <= 4000} {incr i} {
        set x [expr {$i * 0.1e-9}]
        lappend t $x
        # 2 mV/ns from 0 to 200 ns, then reset, then 4 mV/ns from 250 ns
        lappend v [expr {$x < 200e-9 ? 2e6 * $x : ($x < 250e-9 ? 0.0 : 4e6 * ($x - 250e-9))}]
    }
    format %.4g [modelparam::slope $t $v 0.1 0.3]
} -result 4e+06

test slope-none {a ramp that never passes the upper level fails} -body {
    lassign [ramp 5e-9 0.0 1e6 0.1e-9 100e-9] t v
    modelparam::slope $t $v 0.01 0.4
} -returnCodes error -match glob -result {*no passage*}

test delays-last {the last delays from each edge to the next one} -body {
    set d [modelparam::delays {10 110 210} {15 117 219} 2 50]
    lmap x $d {format %.3g $x}
} -result {7 9}

test delays-limit {an edge farther than the limit is no delay} -body {
    modelparam::delays {10 110} {15 300} 2 50
} -returnCodes error -match glob -result {*1 delays found, 2 needed*}

test step-known {a current that doubles over 127 codes rises 0.547 % a code} -body {
    format %.4g [modelparam::step_pct 1e-6 2e-6 127]
} -result 0.5473

test step-factor {a span of 4 gives about twice the step of a span of 2} -body {
    set a [modelparam::step_pct 1e-6 2e-6 127]
    set b [modelparam::step_pct 1e-6 4e-6 127]
    format %.3f [expr {$b / $a}]
} -result 2.005

test step-swapped {currents that fall with the code fail} -body {
    modelparam::step_pct 2e-6 1e-6 127
} -returnCodes error -match glob -result {*do not rise with the code*}

test step-garbled {a garbled current fails} -body {
    modelparam::step_pct 1e-6 abc 127
} -returnCodes error -match glob -result {*not a number*}

test capacitance-known {10 uA for 110 ns over 0.44 V is 2.5 pF} -body {
    format %.4g [modelparam::capacitance 10e-6 110e-9 0.01 0.45]
} -result 2.5e-12

test capacitance-levels {swapped levels are no ramp} -body {
    modelparam::capacitance 10e-6 110e-9 0.45 0.01
} -returnCodes error -match glob -result {*no charging ramp*}

test capacitance-garbled {a garbled time fails} -body {
    modelparam::capacitance 10e-6 {} 0.01 0.45
} -returnCodes error -match glob -result {*time is ''*}

test gamma-nominal {an I/8 sink and C_S = C/4 give a gain of 1} -body {
    # I = 10 uA, C = 2.5 pF: slope 4 mV/ns; sink 1.25 uA, C_S 0.625 pF
    format %.4g [modelparam::gamma 1.25e-6 4e6 0.625e-12]
} -result 1

test gamma-negative {a negative sink current fails} -body {
    modelparam::gamma -1.25e-6 4e6 0.625e-12
} -returnCodes error -match glob -result {*sink current is*}

test residual-ideal {with no charge the residual is t_d1 + c less the advance} -body {
    # vref 0.5 V, advance 40 mV on C / I of 250 ns/V: 10 ns; t_d1 5 ns, c 6 ns
    set r [modelparam::residual 0.5 0.46 0.0 0.04 1.0 5e-9 6e-9 250e-9]
    format "%.4g %.4g" [dict get $r t_del] [expr {abs([dict get $r v_off]) < 1e-12 ? 0 : [dict get $r v_off]}]
} -result {1e-09 0}

test residual-kick {a threshold 3 mV above vref less the advance is a kick of +3 mV} -body {
    set r [modelparam::residual 0.5 0.463 0.0 0.04 1.0 5e-9 6e-9 250e-9]
    format %.4g [dict get $r v_off]
} -result 0.003

test residual-pedestal {a 12 mV pedestal on the ramp lowers the offset by 12 mV} -body {
    set r [modelparam::residual 0.5 0.46 0.012 0.04 1.0 5e-9 6e-9 250e-9]
    format %.4g [dict get $r v_off]
} -result -0.012

test residual-sink {a sink 20 % stronger in the oscillator takes 2 ns more, and no offset} -body {
    set r [modelparam::residual 0.5 0.462 0.0 0.04 1.2 5e-9 6e-9 250e-9]
    format "%.4f ns %.4f mV" [expr {1e9 * [dict get $r t_del]}] [expr {1e3 * [dict get $r v_off]}]
} -result {-1.0000 ns 2.0000 mV}

test residual-swapped {an advance of the wrong sign fails} -body {
    modelparam::residual 0.5 0.46 0.0 -0.04 1.0 5e-9 6e-9 250e-9
} -returnCodes error -match glob -result {*must be positive*}

test residual-garbled {a garbled crossing threshold fails} -body {
    modelparam::residual 0.5 nan 0.0 0.04 1.0 5e-9 6e-9 250e-9
} -returnCodes error -match glob -result {*crossing threshold is 'nan'*}

test half-code64 {the equation at code 64} -body {
    set p {VREF 0.5 I 10e-6 C 2.5e-12 STEP 0.38 V_OFF -0.01 T_DEL 1e-9}
    format %.5g [modelparam::half_period $p 64 0.5]
} -result 1.235e-07

test half-code65 {one code up shortens the ramp by one step} -body {
    set p {VREF 0.5 I 10e-6 C 2.5e-12 STEP 0.38 V_OFF 0.0 T_DEL 0.0}
    format %.6g [expr {[modelparam::half_period $p 64 0.5] / [modelparam::half_period $p 65 0.5]}]
} -result 1.0038

test half-vref {vref cancels from the ramp but not from the offset} -body {
    set p {VREF 0.5 I 10e-6 C 2.5e-12 STEP 0.38 V_OFF 0.0 T_DEL 0.0}
    format %.5g [expr {[modelparam::half_period $p 64 0.45] / [modelparam::half_period $p 64 0.5]}]
} -result 1

test half-missing {a missing parameter fails} -body {
    modelparam::half_period {VREF 0.5 I 10e-6 C 2.5e-12 STEP 0.38 V_OFF 0.0} 64 0.5
} -returnCodes error -match glob -result {*T_DEL is missing*}

cleanupTests
