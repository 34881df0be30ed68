# measure.tcl tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

# square wave, period and high time in seconds
proc square {period high cycles step} {
    set times {}
    set values {}
    set n [expr {int($cycles * $period / $step)}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $step}]
        set phase [expr {fmod($t, $period)}]
        lappend times $t
        lappend values [expr {$phase < $high ? 1.8 : 0.0}]
    }
    return [list $times $values]
}

proc case {name} {
    return [file join [file dirname [file normalize [info script]]] cases $name]
}

test crossings-rise {a 4 MHz square wave gives 250 ns periods} -body {
    lassign [square 250e-9 125e-9 10 1e-9] t v
    set p [measure::periods [measure::crossings $t $v 0.9 rise]]
    format %.4g [measure::mean $p]
} -result 2.5e-07

test crossings-edges {rising and falling edges are told apart} -body {
    lassign [square 250e-9 100e-9 4 1e-9] t v
    set r [measure::crossings $t $v 0.9 rise]
    set f [measure::crossings $t $v 0.9 fall]
    format %.4g [expr {[lindex $f 1] - [lindex $r 0]}]
} -result 1e-07

test crossings-badedge {an unknown edge fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test frequency {8 periods of 250 ns are 4 MHz, not 2 or 8} -body {
    lassign [square 250e-9 125e-9 12 0.5e-9] t v
    format %.4f [measure::frequency_mhz [measure::crossings $t $v 0.9 rise] 8]
} -result 4.0000

test frequency-short {too few periods fail} -body {
    lassign [square 250e-9 125e-9 3 1e-9] t v
    measure::frequency_mhz [measure::crossings $t $v 0.9 rise] 8
} -returnCodes error -match glob -result {*periods, 8 needed*}

test frequency-stopped {a clock that stopped long before the end fails} -body {
    lassign [square 250e-9 125e-9 12 0.5e-9] t v
    measure::frequency_mhz [measure::crossings $t $v 0.9 rise] 8 10e-6
} -returnCodes error -match glob -result {*clock stopped*}

test frequency-running {a clock that runs to the end passes the check} -body {
    lassign [square 250e-9 125e-9 12 0.5e-9] t v
    format %.4f [measure::frequency_mhz [measure::crossings $t $v 0.9 rise] 8 [lindex $t end]]
} -result 4.0000

# edges of periods given in ns
proc edges_of {periods} {
    set t 0.0
    set edges [list $t]
    foreach p $periods {
        set t [expr {$t + $p * 1e-9}]
        lappend edges $t
    }
    return $edges
}

test drift {periods 0.1 % longer at the end read +0.1 %, shorter -0.1 %} -body {
    set slower [edges_of {250 250 250 250 250.25 250.25 250.25 250.25}]
    set faster [edges_of {250.25 250.25 250.25 250.25 250 250 250 250}]
    list [format %.3f [measure::drift_pct $slower 4]] [format %.3f [measure::drift_pct $faster 4]]
} -result {0.100 -0.100}

test settled {steady 250 ns periods give 4 MHz} -body {
    format %.4f [measure::settled_frequency_mhz [edges_of [lrepeat 8 250]] 4 0.05]
} -result 4.0000

test settled-drifting {a clock still drifting by 0.2 % fails, in either direction} -body {
    set errors 0
    foreach periods [list {250 250 250 250 250.5 250.5 250.5 250.5} {250.5 250.5 250.5 250.5 250 250 250 250}] {
        if {[catch {measure::settled_frequency_mhz [edges_of $periods] 4 0.05} message]} {
            if {[string match "*not settled*" $message]} {
                incr errors
            }
        }
    }
    set errors
} -result 2

test settled-short {fewer than twice the periods fails} -body {
    measure::settled_frequency_mhz [edges_of [lrepeat 6 250]] 4 0.05
} -returnCodes error -match glob -result {*8 needed*}

test pulse-widths {75 ns pulses every 250 ns read 75 ns, not the 175 ns low time} -body {
    lassign [square 250e-9 75e-9 4 0.25e-9] t v
    set widths [measure::pulse_widths [measure::crossings $t $v 0.9 rise] [measure::crossings $t $v 0.9 fall]]
    lmap w $widths {format %.1f [expr {1e9 * $w}]}
} -result {75.0 75.0 75.0}

test pulse-widths-none {a rise with no fall after it gives no pulse and fails} -body {
    measure::pulse_widths {1e-6} {0.5e-6}
} -returnCodes error -match glob -result {*no whole pulse*}

test duty {30 % high time reads 30 %, not 70 %} -body {
    lassign [square 250e-9 75e-9 12 0.25e-9] t v
    set d [measure::duty_pct [measure::crossings $t $v 0.9 rise] [measure::crossings $t $v 0.9 fall] 8]
    expr {abs($d - 30.0) < 0.5}
} -result 1

test settle {the tenth good period after a slow start is found} -body {
    # five long periods of 300 ns, then 250 ns periods, enable at 0
    set edges {}
    set t 0.0
    for {set i 0} {$i < 5} {incr i} { lappend edges $t; set t [expr {$t + 300e-9}] }
    for {set i 0} {$i < 20} {incr i} { lappend edges $t; set t [expr {$t + 250e-9}] }
    format %.4g [measure::settle_time 0.0 $edges 250e-9 0.01 10]
} -result 3.75e-06

test settle-broken {a bad period restarts the count} -body {
    set edges {0}
    set t 0.0
    foreach p {250 250 250 250 250 260 250 250 250 250 250 250 250 250 250 250} {
        set t [expr {$t + $p * 1e-9}]
        lappend edges $t
    }
    format %.4g [measure::settle_time 0.0 $edges 250e-9 0.01 10]
} -result 3.76e-06

test settle-never {no settling is an error, not a zero} -body {
    measure::settle_time 0.0 {0 3e-7 6e-7 9e-7} 250e-9 0.01 10
} -returnCodes error -match glob -result {*no 10 periods*}

test settled-at {a decaying step settles within 1 % at its last excursion} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend values [expr {2.5e-6 * (1 - exp(-$t / 100e-9))}]
    }
    # 1 % is reached at 100 ns * ln(100) = 460.5 ns
    set at [measure::settled_at $times $values 2.5e-6 0.01]
    expr {$at >= 459e-9 && $at <= 461e-9}
} -result 1

test average {a 30 % duty square of 1.8 V averages 0.54 V over whole periods} -body {
    lassign [square 250e-9 75e-9 12 0.25e-9] t v
    format %.3f [measure::average $t $v 250e-9 2250e-9]
} -result 0.540

test average-outside {an average past the record fails} -body {
    measure::average {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside*}

test worst-abs {the largest magnitude wins in either order} -body {
    list [measure::worst_abs {0.1 -0.3 0.2}] [measure::worst_abs {0.2 -0.3 0.1}] [measure::worst_abs {-0.3 0.2 0.1}]
} -result {0.3 0.3 0.3}

test spread {spread of 3.99, 4.00, 4.01 is 0.5 %, in any order} -body {
    list [format %.3f [measure::spread_pct {3.99 4.00 4.01}]] [format %.3f [measure::spread_pct {4.01 3.99 4.00}]]
} -result {0.500 0.500}

test step-max {the largest step is found whichever way the codes run} -body {
    list [format %.3f [measure::step_max_pct {4.0 4.01 4.03 4.04}]] [format %.3f [measure::step_max_pct {4.04 4.03 4.01 4.0}]]
} -result {0.499 0.499}

test trim-margin {4 MHz inside 3.2 to 5.0 MHz has 20 % margin at the low end} -body {
    format %.3f [measure::trim_margin_pct 3.2 5.0 4.0]
} -result 20.000

test trim-margin-outside {a range that misses 4 MHz has a negative margin} -body {
    format %.3f [measure::trim_margin_pct 4.2 6.0 4.0]
} -result -5.000

test trim-margin-swapped {a range given high to low fails} -body {
    measure::trim_margin_pct 5.0 3.2 4.0
} -returnCodes error -match glob -result {*runs from*}

test nearest {the code nearest the target is picked in either order} -body {
    list [measure::nearest {3.9 3.98 4.03 4.1} 4.0] [measure::nearest {4.1 4.03 3.98 3.9} 4.0]
} -result {1 2}

test table-read {a wrdata table with names reads back} -body {
    set table [measure::read_table [case wrdata_ok.txt]]
    list [llength [measure::column $table time]] [lindex [measure::column $table v(clk)] 2]
} -result {4 1.8}

test table-missing {a missing table fails} -body {
    measure::read_table [case no_such_table.txt]
} -returnCodes error -match glob -result {*no table*}

test table-garbled {a garbled row fails} -body {
    measure::read_table [case wrdata_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test table-short-row {a row with a missing field fails} -body {
    measure::read_table [case wrdata_short.txt]
} -returnCodes error -match glob -result {*fields*}

test table-column {an absent column fails} -body {
    measure::column [measure::read_table [case wrdata_ok.txt]] v(vc1)
} -returnCodes error -match glob -result {*no column*}

test report-nan {a figure that is no number fails} -body {
    measure::report f_mhz nan
} -returnCodes error -match glob -result {*not a number*}

# a window of 20 ns from each start, a threshold at 0.46 V and one ramp that peaks
# each given margin above it 4 ns into its window, at 4 mV/ns
proc windows {starts peaks {ramp_index 0}} {
    set times {}
    set window {}
    set vth {}
    set ramp_a {}
    set ramp_b {}
    for {set i 0} {$i <= 800} {incr i} {
        set t [expr {$i * 0.25e-9}]
        set w 0.0
        set v 0.0
        foreach start $starts peak $peaks {
            if {$t >= $start && $t < $start + 20e-9} {
                set w 1.8
                set v [expr {0.46 + $peak - 4e6 * abs($t - $start - 4e-9)}]
            }
        }
        lappend times $t
        lappend window $w
        lappend vth 0.46
        lappend ramp_a [expr {$ramp_index == 0 ? $v : 0.0}]
        lappend ramp_b [expr {$ramp_index == 1 ? $v : 0.0}]
    }
    return [list $times $window $vth [list $ramp_a $ramp_b]]
}

test margin-known {a ramp 40 mV over the threshold gives 40 mV, not 20 or 80} -body {
    lassign [windows {10e-9} {0.04}] t w vth ramps
    format %.4f [lindex [measure::window_margins $t $w 0.9 $vth $ramps] 0]
} -result 0.0400

test margin-either-ramp {the ramp may be either integrator's} -body {
    lassign [windows {10e-9} {0.04} 1] t w vth ramps
    format %.4f [lindex [measure::window_margins $t $w 0.9 $vth $ramps] 0]
} -result 0.0400

test margin-order {two windows keep their order, and the least is the same either way} -body {
    lassign [windows {10e-9 100e-9} {0.03 0.045}] t w vth ramps
    set a [measure::window_margins $t $w 0.9 $vth $ramps]
    lassign [windows {10e-9 100e-9} {0.045 0.03}] t w vth ramps
    set b [measure::window_margins $t $w 0.9 $vth $ramps]
    list [lmap m $a {format %.3f $m}] [lmap m $b {format %.3f $m}] \
        [format %.3f [lindex [lsort -real $a] 0]] [format %.3f [lindex [lsort -real $b] 0]]
} -result {{0.030 0.045} {0.045 0.030} 0.030 0.030}

test margin-below {a ramp that never reaches the threshold gives a negative margin} -body {
    lassign [windows {10e-9} {-0.005}] t w vth ramps
    format %.4f [lindex [measure::window_margins $t $w 0.9 $vth $ramps] 0]
} -result -0.0050

test margin-open {a window that never closes fails} -body {
    lassign [windows {190e-9} {0.04}] t w vth ramps
    measure::window_margins $t $w 0.9 $vth $ramps
} -returnCodes error -match glob -result {*no whole window*}

cleanupTests
