#!/usr/bin/env tclsh
# noise: period jitter of mikosc, ESTIMATED from small-signal .noise runs of its blocks
# at their operating points, tt, schematic.
#
# ngspice has no periodic noise analysis and its devices are silent in a transient, so
# the clocked circuit is not simulated with its noise. Four terms are taken instead,
# each at the operating point where it acts, and added as independent:
#   (a) the integrator's charge current: .noise of the converter and the mirror with one
#       integrator's current held at 0.25 V, the middle of its ramp;
#   (b) the sensing comparator: .noise of rcc's sensing comparator at its trip point,
#       through the chopper's switches in phase A, referred to the ramp input;
#   (c) the threshold V_TH on C_L: kT/C of the C_S precharge and of the C_S to C_L share,
#       the loop sink's current noise on C_S during the window, and the replica
#       comparator's noise through the measured window, each filtered by the loop;
#   (d) the ramp's start: kT/C that the reset switch leaves on the integrator.
# Left out: the sink's noise on the falling ramp over the ~10 ns before the replica
# decides (a few ps against the replica's own noise), the correlation between the
# converter's noise in (a) and the loop sink's in (c), and the reference's own noise (vref
# is an ideal source through 1 kOhm). The comparator is taken as linear at its trip
# point: on the ramp it crosses its linear range (about 10 mV: 1.6 V at its second stage
# over a gain of about 156) in about 2.6 ns, less than its own time constant (3.4 ns at
# 47 MHz), so the small-signal bandwidth states its noise somewhat high.
# Usage: tclsh benches/noise.tcl ?OUTDIR? (default build/noise); decks, logs, spectra and
# noise.log are written there. Any ngspice error or missing figure fails the run.

source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

namespace eval noise {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

    # Half of the 4.00 MHz period: each integrator charges for about this long, and the
    # chopper changes the sign of the comparator's noise once in it
    variable half_period 125e-9
    # Conditions: tt, 1.8 V, 27 C, trim code 64, V_REF 0.5 V
    variable temp_c 27
    variable vdd 1.8
    variable vref 0.5
    # Threshold where the loop settles at tt, code 64 (scripts/oscsim.tcl, preset_vth):
    # the advance V_REF - V_TH sets how long the loop sink discharges C_S in a window
    variable vth 0.455
    # Band of the .noise sweeps. Noise below f_low moves the frequency over records longer
    # than 1/f_low (1 ms, 4000 periods) and is counted as wander, not period jitter; the
    # figure from 10 Hz is printed beside it to show how little the flicker adds.
    variable f_low 1e3
    variable f_sweep 10
    variable f_high 10e9
    variable per_decade 40
}

# ------------------------------------------------------------------ arithmetic

# The weight that turns a noise density at f into variance. window: the charge of a
# current over a window of length t, |sin(pi f t)/(pi f)|^2 (white S gives S t/2).
# chop: the difference of two samples t apart, as the chopper takes one comparator's
# noise with opposite signs at the ends of two half-periods, 4 sin^2(pi f t).
# flat: 1 (plain integrated noise).
proc noise::weight {kind t f} {
    set pi 3.141592653589793
    switch -- $kind {
        window {
            if {$f == 0} {
                return [expr {$t * $t}]
            }
            return [expr {pow(sin($pi * $f * $t) / ($pi * $f), 2)}]
        }
        chop {
            return [expr {4.0 * pow(sin($pi * $f * $t), 2)}]
        }
        flat {
            return 1.0
        }
    }
    error "noise: weight '$kind' is not window, chop or flat"
}

# the mean of a weight over many of its cycles, used above 50/t
proc noise::mean_weight {kind t f} {
    set pi 3.141592653589793
    switch -- $kind {
        window {
            return [expr {0.5 / pow($pi * $f, 2)}]
        }
        chop {
            return 2.0
        }
        flat {
            return 1.0
        }
    }
    error "noise: weight '$kind' is not window, chop or flat"
}

# a spectrum must be two or more rising frequencies, each with a finite density >= 0
proc noise::check_spectrum {freqs psd} {
    if {[llength $freqs] != [llength $psd] || [llength $freqs] < 2} {
        error "noise: a spectrum of [llength $freqs] frequencies and [llength $psd] densities"
    }
    set previous 0.0
    foreach f $freqs s $psd {
        if {![string is double -strict $f] || ![string is double -strict $s]} {
            error "noise: '$f $s' is not a frequency and a density"
        }
        if {$f <= $previous} {
            error "noise: frequencies do not rise at $f"
        }
        if {!($s >= 0) || $s > 1e300} {
            error "noise: density $s at $f Hz is negative or not finite"
        }
        set previous $f
    }
}

# Integral of a density (units^2/Hz) times a weight from f_from to the spectrum's end.
# The density is interpolated as a power law between points (linear where one is 0);
# each interval is cut into eight steps, or into steps of at most 1/(16 t) where that
# is more, so that an oscillating weight is followed; above 50/t the weight's mean over
# its cycles stands for it.
proc noise::integrate {freqs psd kind t {f_from 0}} {
    check_spectrum $freqs $psd
    if {!($t > 0)} {
        error "noise: window $t is not positive"
    }
    weight $kind $t 1.0
    set total 0.0
    set used 0
    foreach f1 [lrange $freqs 0 end-1] f2 [lrange $freqs 1 end] \
            s1 [lrange $psd 0 end-1] s2 [lrange $psd 1 end] {
        if {$f2 <= $f_from * (1 + 1e-9)} {
            continue
        }
        if {$f1 < $f_from * (1 - 1e-9)} {
            error "noise: $f_from Hz is not a point of the spectrum"
        }
        incr used
        set steps [expr {max(8, $f1 < 50.0 / $t ? int(ceil(($f2 - $f1) * $t * 16)) : 0)}]
        set power [expr {$s1 > 0 && $s2 > 0 ? log($s2 / $s1) / log($f2 / $f1) : {}}]
        set a $f1
        set wa [expr {$a < 50.0 / $t ? [weight $kind $t $a] : [mean_weight $kind $t $a]}]
        set sa $s1
        for {set i 1} {$i <= $steps} {incr i} {
            set b [expr {$f1 + ($f2 - $f1) * $i / double($steps)}]
            set wb [expr {$b < 50.0 / $t ? [weight $kind $t $b] : [mean_weight $kind $t $b]}]
            if {$power ne {}} {
                set sb [expr {$s1 * pow($b / $f1, $power)}]
            } else {
                set sb [expr {$s1 + ($s2 - $s1) * ($b - $f1) / ($f2 - $f1)}]
            }
            set total [expr {$total + 0.5 * ($b - $a) * ($sa * $wa + $sb * $wb)}]
            set a $b
            set wa $wb
            set sa $sb
        }
    }
    if {$used == 0} {
        error "noise: the spectrum ends below $f_from Hz"
    }
    return $total
}

# Period jitter from the terms. Inputs (SI units), all required:
#   period, slope (ramp V/s), current (integrator A), q2_int (C^2: charge variance of the
#   charge current over one period, window weight), v2_sense (V^2: the sensing
#   comparator's input noise, chop weight), v2_dec (V^2: one comparator decision's input
#   noise, flat), c_s, c_l (F), temp_k, i_cp (loop sink A), q2_cp (C^2: the loop sink's
#   charge variance over one window), c_ramp (F: the integrator's node).
# Returns a dict of seconds (int, sense, dec, vth, ramp, total), volts (vth_rms and the
# injections pre, shr, cp, rep, each per share), alpha and ppm.
proc noise::combine {inputs} {
    set keys {period slope current q2_int v2_sense v2_dec c_s c_l temp_k i_cp q2_cp c_ramp}
    foreach key $keys {
        if {![dict exists $inputs $key]} {
            error "noise: no $key for the jitter estimate"
        }
        set value [dict get $inputs $key]
        if {![string is double -strict $value] || !($value >= 0) || $value > 1e300} {
            error "noise: $key = '$value' is not a number >= 0"
        }
        set $key [expr {double($value)}]
    }
    foreach key {period slope current c_s c_l temp_k i_cp c_ramp} {
        if {[set $key] == 0} {
            error "noise: $key is zero"
        }
    }
    foreach key [dict keys $inputs] {
        if {$key ni $keys} {
            error "noise: unknown input $key"
        }
    }
    set kt [expr {1.380649e-23 * $temp_k}]

    # (a) a period ends when the charge C V_TH is reached: dT = dQ / I
    set int [expr {sqrt($q2_int) / $current}]
    # (b) the crossing moves by the input noise over the slope, with opposite signs at
    # the two ends of a period (the chopper), so the chop weight gives the period's part
    set sense [expr {sqrt($v2_sense) / $slope}]
    set dec [expr {sqrt($v2_dec) / $slope}]

    # (c) Each half-period the loop shares C_S with C_L: V_TH' = (1 - a) V_TH + a V_S + n
    # with a = C_S/(C_S + C_L). Per share, independent: the precharge of C_S to vref
    # leaves kT/C_S on it (a^2 of it reaches V_TH); the share's switch leaves
    # kT C_S/(C_L (C_S + C_L)) = a kT/C_L on C_L; the loop sink's charge noise over the
    # window and the replica's timing noise (a window longer by dt takes i_cp dt more
    # off C_S) move V_S. The stationary variance of V_TH is their sum over a (2 - a),
    # successive half-periods see V_TH with correlation 1 - a, and a period holds two
    # of them: its variance is 2 (2 - a) var(V_TH) over the slope squared.
    set alpha [expr {$c_s / ($c_s + $c_l)}]
    set pre [expr {$alpha * $alpha * $kt / $c_s}]
    set shr [expr {$alpha * $kt / $c_l}]
    set cp [expr {$alpha * $alpha * $q2_cp / ($c_s * $c_s)}]
    set rep [expr {$alpha * $alpha * pow($i_cp / $c_s, 2) * $v2_dec / ($slope * $slope)}]
    set v2_vth [expr {($pre + $shr + $cp + $rep) / ($alpha * (2 - $alpha))}]
    set vth [expr {sqrt(2 * (2 - $alpha) * $v2_vth) / $slope}]

    # (d) each ramp starts from the kT/C that its reset switch leaves on it; the two
    # half-periods of a period start from independent samples
    set ramp [expr {sqrt(2 * $kt / $c_ramp) / $slope}]

    set total [expr {sqrt($int * $int + $sense * $sense + $vth * $vth + $ramp * $ramp)}]
    return [dict create int $int sense $sense dec $dec vth $vth ramp $ramp total $total \
        ppm [expr {1e6 * $total / $period}] alpha $alpha vth_rms [expr {sqrt($v2_vth)}] \
        pre [expr {sqrt($pre)}] shr [expr {sqrt($shr)}] cp [expr {sqrt($cp)}] \
        rep [expr {sqrt($rep)}]]
}

# ------------------------------------------------------------------ ngspice

# a figure "name = number" printed in an ngspice log; a missing one fails
proc noise::figure {text name} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "noise: no figure $name in the log"
    }
    return [expr {double($value)}]
}

# Every integrated noise of a summary (with sqrnoise, in V^2 or A^2), device by device,
# must be a number >= 0: the kit has models (a fully-on nfet_g5v0d10v5) that give
# negative thermal noise, which would lower the total unseen
proc noise::check_totals {text} {
    set found 0
    foreach {line name value} [regexp -all -line -inline {^([io]noise_total\S*)\s+=\s+(\S+)$} $text] {
        incr found
        if {![string is double -strict $value] || !($value >= 0)} {
            error "noise: $name = $value"
        }
    }
    if {$found == 0} {
        error "noise: no integrated noise in the log"
    }
    return $found
}


# write a deck, run it in ngspice (one thread, set in the deck) and return its log;
# any error in the log fails
proc noise::simulate {dir name text} {
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set f [open $deck w]
    puts -nonewline $f $text
    close $f
    set start [clock milliseconds]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "noise: ngspice failed on $name ($message); see $log"
    }
    set output [measure::read_text $log]
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [string match -nocase "*failed*" $line]
                || [string match "*could not find*" $line] || [string match "*Timestep too small*" $line]
                || [string match "*singular matrix*" $line] || [string match -nocase "*no such*" $line]} {
            error "noise: $name: $line (see $log)"
        }
    }
    puts [format "noise: %s took %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $output
}

# the kit's models at tt through the same section that signoff's header spells out
proc noise::header {} {
    variable pdk
    variable temp_c
    set lib [file join $pdk sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} {
        error "noise: no model library $lib"
    }
    if {![regexp -line {^\.lib\s+tt\s*$} [measure::read_text $lib]]} {
        error "noise: $lib has no section tt"
    }
    return ".lib $lib tt\n.temp $temp_c\n"
}

# a spectrum that a deck wrote with wrdata: {freqs densities}
proc noise::spectrum {path column} {
    set table [measure::read_table $path]
    return [list [measure::column $table frequency] [measure::column $table $column]]
}

# (a) the converter and the mirror at code 64; ich1 flows into a source at 0.25 V whose
# current a CCVS of 1 V/A turns into the output voltage, so the output density is the
# current's in A^2/Hz. The loop sink icp flows into a source at V_TH the same way.
proc noise::current_deck {dir} {
    variable root
    variable vdd
    variable vref
    variable vth
    variable f_sweep
    variable f_high
    variable per_decade
    set text "* noise: integrator charge current and loop sink, tt, schematic (estimate)\n"
    append text [header]
    append text ".include $root/build/spice/v2i.spice\n.include $root/build/spice/mirror.spice\n"
    append text [string map [list @VDD@ $vdd @VREF@ $vref @VTH@ $vth @DIR@ $dir \
        @SWEEP@ "dec $per_decade $f_sweep $f_high 1"] {
vdd vdd 0 @VDD@
vss vss 0 0
ven en 0 @VDD@
* reference through 1 kOhm, as the benches drive it; its own noise is not the IP's
vvref vref_src 0 dc @VREF@ ac 1
rvref vref_src vref 1k
* code 64
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vt5 trim5 0 0
vt6 trim6 0 @VDD@
xv2i vdd vss en vref trim0 trim1 trim2 trim3 trim4 trim5 trim6 pg pc v2i
xmirror vdd vss en pg pc ich1 ich2 idis1 idis2 icp ibc park mirror
* the ramps at mid-swing, the sinks at the park voltage, the loop sink at V_TH
vich1 ich1 0 0.25
vich2 ich2 0 0.25
vidis1 idis1 0 0.46
vidis2 idis2 0 0.46
vicp icp 0 @VTH@
* the comparators' bias diode, as in rcc
xbias ibc ibc vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
hich1 och1 0 vich1 1
hicp ocp 0 vicp 1
.nodeset v(pg)=1.2
.option sparse
.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
op
let ich1_ua = 1e6*i(vich1)
let icp_ua = -1e6*i(vicp)
let ich2_ua = 1e6*i(vich2)
print ich1_ua ich2_ua icp_ua v(pg) v(pc) v(xv2i.vs)
noise v(och1) vvref @SWEEP@
setplot previous
wrdata @DIR@/ich1_noise.txt onoise_spectrum
setplot next
print all
noise v(ocp) vvref @SWEEP@
setplot previous
wrdata @DIR@/icp_noise.txt onoise_spectrum
setplot next
print all
.endc
.end
}]
    return $text
}

# (b) rcc in phase A (phb high: sp = vc1, sn = V_TH), pre high as while a ramp runs,
# the replica's ramp switch closed onto vc2 held above V_TH. vc1 is swept to the trip
# point of the sensing comparator (its second stage at half the supply), then .noise
# takes the density at that stage's output y with vc1 as the input. V_TH floats on C_L
# as it does; a noiseless 1 GOhm to the settled threshold gives it a DC level only.
# The deck also takes the capacitances: the ramp node (an integrator while it charges,
# with the current of a noiseless source, and rcc's input at vc1 through the chopper)
# and one MIM unit (C_S and C_L).
proc noise::comp_deck {dir} {
    variable root
    variable vdd
    variable vref
    variable vth
    variable f_sweep
    variable f_low
    variable f_high
    variable per_decade
    set text "* noise: sensing comparator at its trip point, tt, schematic (estimate)\n"
    append text [header]
    append text ".include $root/build/spice/rcc.spice\n.include $root/build/spice/integ.spice\n"
    append text [string map [list @VDD@ $vdd @VREF@ $vref @VTH@ $vth @DIR@ $dir @FLOW@ $f_low \
        @SWEEP@ "dec $per_decade $f_sweep $f_high 1"] {
vdd vdd 0 @VDD@
vss vss 0 0
ven en 0 @VDD@
vvref vref 0 @VREF@
* the comparators' bias, 4 units of the mirror
iib vdd ib 5u
* phase A, window closed, C_S precharging, no share
vph ph 0 0
vphb phb 0 @VDD@
vrw1 rw1 0 0
vrw1b rw1b 0 @VDD@
vrw2 rw2 0 @VDD@
vrw2b rw2b 0 0
vup up 0 0
vupb upb 0 @VDD@
vpre pre 0 @VDD@
vpreb preb 0 0
vshr shr 0 0
vshrb shrb 0 @VDD@
vvc1 vc1 0 dc @VTH@ ac 1
vvc2 vc2 0 0.6
vth_src vth_src 0 @VTH@
rvth vth_src xrcc.vth 1g noisy=0
* the outputs drive kit gates and their wires
cs s 0 10f
cr r 0 10f
xrcc vdd vss en vc1 vc2 vref ib icp ph phb rw1 rw1b rw2 rw2b up upb pre preb shr shrb s r rcc
* one integrator while it charges: an AC current into its ramp node
xint vdd vss ichq idisq vcq vdd 0 0 vdd 0 vdd parkq integ
vparkq parkq 0 0.46
iqint 0 vcq dc 0 ac 1
rqint vcq vcq_src 1g noisy=0
vqint vcq_src 0 0.25
* one MIM unit, as C_S and C_L are
xunit vu 0 sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=1 m=1
iqu 0 vu dc 0 ac 1
rqu vu 0 1g noisy=0
.option sparse
.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames
dc vvc1 0.40 0.52 0.0002
meas dc vtrip_coarse when v(xrcc.xsense.y)=0.9
let lo = vtrip_coarse - 0.001
let hi = vtrip_coarse + 0.001
dc vvc1 $&lo $&hi 0.000002
meas dc vtrip when v(xrcc.xsense.y)=0.9
alter vvc1 dc = $&vtrip
op
let y_trip = v(xrcc.xsense.y)
let vth_op = v(xrcc.vth)
print y_trip vth_op
ac dec 10 @FLOW@ 1e9
let gain = abs(v(xrcc.xsense.y))
meas ac a0 find gain at=@FLOW@
meas ac f3db when gain=a0/1.41421356 fall=1
let yin = abs(i(vvc1))/(2*pi*frequency)
meas ac c_in find yin at=1e6
let zint = 1/(2*pi*frequency*abs(v(vcq)))
meas ac c_integ find zint at=1e6
let zu = 1/(2*pi*frequency*abs(v(vu)))
meas ac c_unit find zu at=1e6
noise v(xrcc.xsense.y) vvc1 @SWEEP@
setplot previous
wrdata @DIR@/comp_noise.txt onoise_spectrum
setplot next
print all
.endc
.end
}]
    return $text
}

# ------------------------------------------------------------------ the estimate

proc noise::say {log text} {
    puts $text
    puts $log $text
}

proc noise::main {dir} {
    variable half_period
    variable temp_c
    variable vref
    variable vth
    variable f_low
    variable f_sweep
    file mkdir $dir
    set dir [file normalize $dir]
    set log [open [file join $dir noise.log] w]
    say $log "noise: ESTIMATE of period jitter from small-signal .noise at the blocks' operating\
points (tt, 1.8 V, 27 C, code 64, schematic); ngspice has no periodic noise analysis"

    # (a) and the loop sink
    set text [simulate $dir noise_current [current_deck $dir]]
    check_totals $text
    set i_ch [expr {1e-6 * [figure $text ich1_ua]}]
    set i_cp [expr {1e-6 * [figure $text icp_ua]}]
    if {$i_ch < 8e-6 || $i_ch > 12e-6 || $i_cp < 1e-6 || $i_cp > 1.5e-6} {
        error "noise: the mirror gives [expr {1e6 * $i_ch}] uA and [expr {1e6 * $i_cp}] uA, not near 10 uA and 1.25 uA"
    }
    lassign [spectrum [file join $dir ich1_noise.txt] onoise_spectrum] f_ch s_ch
    lassign [spectrum [file join $dir icp_noise.txt] onoise_spectrum] f_cp s_cp

    # (b) and the capacitances
    set text [simulate $dir noise_comp [comp_deck $dir]]
    check_totals $text
    foreach name {vtrip y_trip vth_op a0 f3db c_in c_integ c_unit} {
        set $name [figure $text $name]
    }
    if {abs($y_trip - 0.9) > 0.05} {
        error "noise: the comparator's second stage sits at $y_trip V, not at its trip point"
    }
    if {$a0 < 10} {
        error "noise: the comparator's gain is $a0"
    }
    lassign [spectrum [file join $dir comp_noise.txt] onoise_spectrum] f_y s_y

    # Ramp slope: the charge current over the integrator and rcc's input at vc1
    set c_ramp [expr {$c_integ + $c_in}]
    set slope [expr {$i_ch / $c_ramp}]
    # The loop sink discharges C_S over the window for the advance V_REF - V_TH
    set window [expr {($vref - $vth) * $c_unit / $i_cp}]

    set results {}
    foreach f_from [list $f_low $f_sweep] {
        # (a) charge variance over a period of charging: each integrator charges for a
        # half-period; over a whole period this is exact for the converter's noise, which
        # both integrators share, and for white noise; for a branch's own flicker it
        # counts up to twice the variance.
        set q2_int [integrate $f_ch $s_ch window [expr {2 * $half_period}] $f_from]
        # (b) output noise over the gain at low frequency squared: the input noise within
        # the comparator's own bandwidth
        set a2 [expr {$a0 * $a0}]
        set v2_sense [expr {[integrate $f_y $s_y chop $half_period $f_from] / $a2}]
        set v2_dec [expr {[integrate $f_y $s_y flat $half_period $f_from] / $a2}]
        # (c) the loop sink over one window
        set q2_cp [integrate $f_cp $s_cp window $window $f_from]
        lappend results [combine [dict create period [expr {2 * $half_period}] slope $slope \
            current $i_ch q2_int $q2_int v2_sense $v2_sense v2_dec $v2_dec c_s $c_unit \
            c_l $c_unit temp_k [expr {$temp_c + 273.15}] i_cp $i_cp q2_cp $q2_cp \
            c_ramp $c_ramp]]
        if {$f_from == $f_low} {
            # The white part: the lowest density of the charge current from 10 kHz (above
            # its flicker corner) to 1 MHz (where the converter's loop lifts it), over one
            # half-period: sigma_Q^2 = S_I T_h / 2. The period's term above takes the whole
            # spectrum instead; its equivalent white density is 2 q2_int / (2 T_h).
            set white {}
            foreach f $f_ch s $s_ch {
                if {$f >= 1e4 && $f <= 1e6 && ($white eq {} || $s < $white)} {
                    set white $s
                }
            }
            if {$white eq {}} {
                error "noise: no charge current density from 10 kHz to 1 MHz"
            }
            set white_half [expr {sqrt($white * $half_period / 2) / $i_ch}]
            set equivalent [expr {2 * $q2_int / (2 * $half_period)}]
        }
    }
    lassign $results r r10

    say $log [format "est_charge_current_ua = %.3f" [expr {1e6 * $i_ch}]]
    say $log [format "est_ramp_cap_pf = %.3f" [expr {1e12 * $c_ramp}]]
    say $log [format "est_ramp_slope_mv_ns = %.3f" [expr {1e-6 * $slope}]]
    say $log [format "est_charge_white_pa_rthz = %.3f" [expr {1e12 * sqrt($white)}]]
    say $log [format "est_int_white_half_ps = %.2f" [expr {1e12 * $white_half}]]
    say $log [format "est_charge_equivalent_pa_rthz = %.3f" [expr {1e12 * sqrt($equivalent)}]]
    say $log [format "est_int_period_ps = %.2f" [expr {1e12 * [dict get $r int]}]]
    say $log [format "est_comp_gain = %.1f" $a0]
    say $log [format "est_comp_bw_mhz = %.1f" [expr {1e-6 * $f3db}]]
    say $log [format "est_comp_in_uv = %.1f" [expr {1e6 * [dict get $r dec] * $slope}]]
    say $log [format "est_comp_decision_ps = %.2f" [expr {1e12 * [dict get $r dec]}]]
    say $log [format "est_sense_period_ps = %.2f" [expr {1e12 * [dict get $r sense]}]]
    say $log [format "est_unit_cap_pf = %.4f" [expr {1e12 * $c_unit}]]
    say $log [format "est_loop_window_ns = %.2f" [expr {1e9 * $window}]]
    foreach {key name} {pre precharge shr share cp sink rep replica} {
        say $log [format "est_vth_%s_uv = %.1f" $name [expr {1e6 * [dict get $r $key]}]]
    }
    say $log [format "est_vth_rms_uv = %.1f" [expr {1e6 * [dict get $r vth_rms]}]]
    say $log [format "est_vth_period_ps = %.2f" [expr {1e12 * [dict get $r vth]}]]
    say $log [format "est_ramp_reset_period_ps = %.2f" [expr {1e12 * [dict get $r ramp]}]]
    say $log [format "est_period_jitter_ps = %.1f" [expr {1e12 * [dict get $r total]}]]
    say $log [format "est_period_jitter_ppm = %.0f" [dict get $r ppm]]
    say $log [format "est_period_jitter_from_10hz_ps = %.1f" [expr {1e12 * [dict get $r10 total]}]]
    say $log "noise: the figures above are estimates (est_), not a simulation of the clocked circuit"
    close $log
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set dir [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $noise::root build noise]}]
    if {[catch {noise::main $dir} message]} {
        puts stderr $message
        exit 1
    }
}
