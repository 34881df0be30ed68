# benches/noise.tcl tests: the noise integrals, the jitter arithmetic and the log checks

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches noise.tcl]

# frequencies per decade from f1 to f2, and a density at each
proc decades {f1 f2 per} {
    set freqs {}
    set n [expr {int(round(log10($f2 / $f1) * $per))}]
    for {set i 0} {$i <= $n} {incr i} {
        lappend freqs [expr {$f1 * pow(10, double($i) / $per)}]
    }
    return $freqs
}

proc flat_psd {freqs value} {
    return [lmap f $freqs {expr {$value}}]
}

test weight-window-dc {a window of t weights a density at 0 Hz by t^2} -body {
    expr {[noise::weight window 2.0 0] == 4.0}
} -result 1

test weight-chop {two samples half a cycle apart double a sine: weight 4} -body {
    format %.6f [noise::weight chop 1e-6 5e5]
} -result 4.000000

test weight-unknown {an unknown weight fails} -body {
    noise::weight box 1e-6 1e3
} -returnCodes error -match glob -result {*not window, chop or flat*}

# white S over a window of T gives S T / 2 (the charge of white current over T)
test integrate-window-white {white noise over a 125 ns window gives S T / 2} -body {
    set f [decades 1 1e11 40]
    set q2 [noise::integrate $f [flat_psd $f 1e-24] window 125e-9]
    format %.3f [expr {$q2 / (1e-24 * 125e-9 / 2)}]
} -result 1.000

test integrate-window-length {a window twice as long gives twice the variance} -body {
    set f [decades 1 1e11 40]
    set a [noise::integrate $f [flat_psd $f 1e-24] window 125e-9]
    set b [noise::integrate $f [flat_psd $f 1e-24] window 250e-9]
    format %.3f [expr {$b / $a}]
} -result 2.000

test integrate-flat-band {a flat weight gives density times band} -body {
    set f [decades 1e3 1e6 20]
    format %.6g [noise::integrate $f [flat_psd $f 2.0] flat 1e-6]
} -result 1.998e+06

test integrate-power-law {1/f from 1 kHz to 1 MHz gives ln(1000)} -body {
    set f [decades 1e3 1e6 10]
    format %.3g [noise::integrate $f [lmap x $f {expr {1.0 / $x}}] flat 1e-6]
} -result 6.91

test integrate-from {the integral starts at the frequency asked for} -body {
    set f [decades 1e3 1e6 10]
    format %.3g [noise::integrate $f [lmap x $f {expr {1.0 / $x}}] flat 1e-6 1e4]
} -result 4.61

# two samples 125 ns apart of white noise to 1 GHz: twice the plain variance
test integrate-chop-white {the chop weight doubles wide white noise} -body {
    set f [decades 1 1e9 40]
    set a [noise::integrate $f [flat_psd $f 1e-18] chop 125e-9]
    set b [noise::integrate $f [flat_psd $f 1e-18] flat 125e-9]
    format %.2f [expr {$a / $b}]
} -result 2.00

test integrate-chop-slow {the chop weight cancels noise far below 1/T} -body {
    set f [decades 10 1e9 40]
    set psd [lmap x $f {expr {$x < 8e4 ? 1e-18 : 0.0}}]
    expr {[noise::integrate $f $psd chop 125e-9] < 0.01 * [noise::integrate $f $psd flat 125e-9]}
} -result 1

test integrate-negative {a negative density fails} -body {
    noise::integrate {1 10 100} {1e-20 -1e-20 1e-20} flat 1e-6
} -returnCodes error -match glob -result {*negative or not finite*}

test integrate-garbled {a density that is not a number fails} -body {
    noise::integrate {1 10 100} {1e-20 1e-2O 1e-20} flat 1e-6
} -returnCodes error -match glob -result {*not a frequency and a density*}

test integrate-nan {a density that is not finite fails} -body {
    noise::integrate {1 10 100} {1e-20 nan 1e-20} flat 1e-6
} -returnCodes error -match glob -result {*negative or not finite*}

test integrate-lengths {unequal lists fail} -body {
    noise::integrate {1 10 100} {1e-20 1e-20} flat 1e-6
} -returnCodes error -match glob -result {*3 frequencies and 2 densities*}

test integrate-order {falling frequencies fail} -body {
    noise::integrate {1 100 10} {1e-20 1e-20 1e-20} flat 1e-6
} -returnCodes error -match glob -result {*do not rise*}

test integrate-start {a start that is not a point of the spectrum fails} -body {
    noise::integrate {1 10 100} {1e-20 1e-20 1e-20} flat 1e-6 5
} -returnCodes error -match glob -result {*not a point*}

test integrate-beyond {a start beyond the spectrum fails} -body {
    noise::integrate {1 10 100} {1e-20 1e-20 1e-20} flat 1e-6 1000
} -returnCodes error -match glob -result {*ends below*}

# Known answer, by hand: 0.1 fC rms over 10 uA is 100 ps; 200 uV over 4 mV/ns is 50 ps;
# with C_S = C_L = 1 pF (a = 1/2) at 300 K, kT/C is (64.36 uV)^2: precharge 32.18 uV,
# share 45.51 uV, sink 0.5 * 0.1 fC / 1 pF = 50 uV, replica 0.5 * 1 mV/ns * 25 ps =
# 12.5 uV; the period's V_TH part is sqrt(2 * sum / a) = 151.8 uV over 4 mV/ns, 37.96 ps;
# a ramp node of 1 pF starts from 64.36 uV, sqrt(2) of it over 4 mV/ns is 22.75 ps;
# together 120.24 ps, 481.0 ppm of 250 ns
proc inputs {args} {
    return [dict merge [dict create period 250e-9 slope 4e6 current 10e-6 q2_int 1e-30 \
        v2_sense 4e-8 v2_dec 1e-8 c_s 1e-12 c_l 1e-12 temp_k 300 i_cp 1e-6 q2_cp 1e-32 \
        c_ramp 1e-12] $args]
}

proc ps {result key} {
    format %.2f [expr {1e12 * [dict get $result $key]}]
}

test combine-known {each term and the total of a known case} -body {
    set r [noise::combine [inputs]]
    list [ps $r int] [ps $r sense] [ps $r dec] [ps $r vth] [ps $r ramp] [ps $r total] \
        [format %.1f [dict get $r ppm]]
} -result {100.00 50.00 25.00 37.96 22.75 120.24 481.0}

test combine-injections {the loop's injections on V_TH, uV} -body {
    set r [noise::combine [inputs]]
    lmap key {pre shr cp rep vth_rms} {format %.2f [expr {1e6 * [dict get $r $key]}]}
} -result {32.18 45.51 50.00 12.50 87.66}

# C_S = 1 pF with C_L = 3 pF (a = 1/4) and the other way round (a = 3/4)
test combine-cs-small {a small C_S against a large C_L} -body {
    set r [noise::combine [inputs c_l 3e-12]]
    list [format %.2f [dict get $r alpha]] [ps $r vth] [ps $r total]
} -result {0.25 25.18 116.84}

test combine-cs-large {a large C_S against a small C_L} -body {
    set r [noise::combine [inputs c_s 3e-12]]
    list [format %.2f [dict get $r alpha]] [ps $r vth] [ps $r total]
} -result {0.75 27.53 117.37}

test combine-missing {a missing input fails} -body {
    noise::combine [dict remove [inputs] q2_cp]
} -returnCodes error -match glob -result {*no q2_cp*}

test combine-garbled {an input that is not a number fails} -body {
    noise::combine [inputs slope 4mV]
} -returnCodes error -match glob -result {*slope = '4mV'*}

test combine-negative {a negative variance fails} -body {
    noise::combine [inputs q2_int -1e-30]
} -returnCodes error -match glob -result {*q2_int*not a number >= 0*}

test combine-zero {a zero slope fails} -body {
    noise::combine [inputs slope 0]
} -returnCodes error -match glob -result {*slope is zero*}

test combine-unknown {an unknown input fails} -body {
    noise::combine [inputs q2_dis 1e-32]
} -returnCodes error -match glob -result {*unknown input q2_dis*}

test totals-ok {integrated noises of a summary are counted} -body {
    noise::check_totals "onoise_total = 1.2e-3\ninoise_total = 5e-2\nonoise_total.m.xm1.msky130_fd_pr__nfet_01v8.id = 0.000000e+00\n"
} -result 3

test totals-negative {a device that gives negative noise fails} -body {
    noise::check_totals "onoise_total = 1.2e-3\nonoise_total.m.xs.msky130_fd_pr__nfet_g5v0d10v5.id = -3.1e-05\n"
} -returnCodes error -match glob -result {*g5v0d10v5.id = -3.1e-05*}

test totals-nan {a total that is not a number fails} -body {
    noise::check_totals "onoise_total = nan\n"
} -returnCodes error -match glob -result {*onoise_total = nan*}

test totals-none {a log without a summary fails} -body {
    noise::check_totals "Note: Simulation executed from .control section\n"
} -returnCodes error -match glob -result {*no integrated noise*}

test figure-ok {a figure printed by ngspice} -body {
    noise::figure "a0                  =  1.561895e+02\nc_in = 4.8e-14\n" a0
} -result 156.1895

test figure-missing {a figure that is not printed fails} -body {
    noise::figure "a0 = 1.5e+02\n" c_unit
} -returnCodes error -match glob -result {*no figure c_unit*}

test figure-garbled {a figure that is not a number fails} -body {
    noise::figure "a0 = failed\n" a0
} -returnCodes error -match glob -result {*no figure a0*}

cleanupTests
