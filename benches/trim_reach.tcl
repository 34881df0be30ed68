# trim_reach: untrimmed frequency and both trim ends, each from its own whole-oscillator run

source [file join [file dirname [info script]] .. scripts oscsim.tcl]

# Average four periods against the four before them: at ff and -40 C the period wanders
# by up to 0.2 % from one period to the next, which two periods do not average out
set oscsim::count 4

# Run lengths in us, each code from the preset. Code 0 runs 7.6 us: at ss and 105 C its
# period is 0.43 us, and at ff and -40 C the loop can take a kick that moves one period
# by 1.6 % and settles over about six periods (at 3.5 us in a run of 5.6 us)
set vdd $::env(SIGNOFF_VDD)
set lengths {64 5.6 0 7.6 127 3.6}
set f {}
foreach {code length} $lengths {
    set table [oscsim::run trim$code -segments [list [list $length $code $vdd 0]]]
    dict set f $code [dict get [oscsim::clock_figures $table $vdd] f_mhz]
    puts "trim_reach: code $code gives [format %.4f [dict get $f $code]] MHz"
}
measure::report f_mhz [dict get $f 64] f_code0_mhz [dict get $f 0] \
    f_code127_mhz [dict get $f 127] \
    margin_pct [measure::trim_margin_pct [dict get $f 0] [dict get $f 127] 4.0]
