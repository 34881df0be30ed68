# bias_half: frequency change at the code in use when a copy of the comparators' bias
# diode halves their bias

source [file join [file dirname [info script]] .. scripts oscsim.tcl]

set vdd $::env(SIGNOFF_VDD)
set code [oscsim::code_in_use]

# full bias, then the copy switched onto ibc
set segments [list [list $oscsim::first_us $code $vdd 0] [list $oscsim::next_us $code $vdd 1]]
lassign [oscsim::segment_ends $segments] full_end half_end
set table [oscsim::run bias -segments $segments]
set f_full [dict get [oscsim::clock_figures $table $vdd $full_end] f_mhz]
set f_half [dict get [oscsim::clock_figures $table $vdd $half_end] f_mhz]
puts "bias_half: code $code: $f_full MHz, $f_half MHz at half bias"
measure::report df_pct [expr {100.0 * abs($f_half / $f_full - 1.0)}] trim_code $code
