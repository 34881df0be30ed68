# temp_drift: frequency spread from -40 C to 105 C at code 64

source [file join [file dirname [info script]] .. scripts oscsim.tcl]

set vdd $::env(SIGNOFF_VDD)
set freqs {}
foreach temp {-40 27 105} {
    set table [oscsim::run drift_$temp -temp $temp]
    set f [dict get [oscsim::clock_figures $table $vdd] f_mhz]
    puts "temp_drift: $f MHz at $temp C"
    lappend freqs $f
}
lassign $freqs f_cold f_room f_hot
measure::report df_pct [measure::spread_pct $freqs] f_cold_mhz $f_cold f_room_mhz $f_room \
    f_hot_mhz $f_hot
