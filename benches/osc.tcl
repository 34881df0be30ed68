# osc: untrimmed frequency, duty cycle and supply current at code 64

source [file join [file dirname [info script]] .. scripts oscsim.tcl]

set vdd $::env(SIGNOFF_VDD)
set table [oscsim::run osc]
set figures [oscsim::clock_figures $table $vdd]
measure::report f_mhz [dict get $figures f_mhz] duty_pct [dict get $figures duty_pct] \
    idd_ua [dict get $figures idd_ua]
