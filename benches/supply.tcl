# supply: frequency spread over 1.62 V to 1.98 V at the code in use

source [file join [file dirname [info script]] .. scripts oscsim.tcl]

set code [oscsim::code_in_use]

# one run from its own operating point at each supply: after a supply step the
# converter takes microseconds to settle
set freqs {}
foreach vdd {1.62 1.8 1.98} {
    set table [oscsim::run supply_[string map {. _} $vdd] \
        -segments [list [list $oscsim::first_us $code $vdd 0]]]
    set f [dict get [oscsim::clock_figures $table $vdd] f_mhz]
    puts "supply: code $code at $vdd V: $f MHz"
    lappend freqs $f
}
lassign $freqs f_low f_mid f_high
measure::report df_pct [measure::spread_pct $freqs] trim_code $code \
    f_low_mhz $f_low f_mid_mhz $f_mid f_high_mhz $f_high
