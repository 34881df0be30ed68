# rcc_bias: shift of the compensated decision time when the comparators' bias halves, as a
# share of the half-period, on rcc run by its two integrators, the mirror and the logic
# (benches/rcc_fixture.spice: no converter, the mirror fed from a bench reference)
#
# A half-period is the ramp's rise to V_REF, V_REF C / I, which no comparator bears on,
# plus the compensated decision time: the comparator's and the logic's delay less the
# threshold advance. With I and C held by the fixture, the decision time moves as the
# half-period does, so its shift is taken from the settled half-periods at full and at
# half bias. (Taken between edges inside the block, the figure mixes in other effects:
# from the ramp's crossing of V_REF to s it moved by 0.5 ns at tt, as the sensing
# output's own edge slows at half bias, and to the next ramp's start at 20 mV by 0.13 ns,
# as the ramp's start kick changes with the comparators' input capacitance, while the
# half-period moved by 0.005 ns.)

source [file join [file dirname [info script]] .. scripts oscsim.tcl]

set vdd $::env(SIGNOFF_VDD)

# full bias, then a copy of the comparators' bias diode switched onto ibc
set segments [list [list $oscsim::first_us 64 $vdd 0] [list $oscsim::next_us 64 $vdd 1]]
lassign [oscsim::segment_ends $segments] full_end half_end
set table [oscsim::run rcc_bias -segments $segments -fixture {benches/rcc_fixture.spice}]

# settled clock in both segments (the settle check fails a run that is still moving)
set f_full [dict get [oscsim::clock_figures $table $vdd $full_end] f_mhz]
set f_half [dict get [oscsim::clock_figures $table $vdd $half_end] f_mhz]
set th_full [expr {0.5e-6 / $f_full}]
set th_half [expr {0.5e-6 / $f_half}]
puts [format "rcc_bias: half-period %.4f ns at full bias, %.4f ns at half bias" \
    [expr {1e9 * $th_full}] [expr {1e9 * $th_half}]]
measure::report shift_pct [expr {100.0 * abs($th_half - $th_full) / $th_full}] \
    shift_ns [expr {1e9 * abs($th_half - $th_full)}] f_mhz $f_full
