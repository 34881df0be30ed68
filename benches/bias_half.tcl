# bias_half: frequency change when a copy of the comparators' bias diode halves their bias

source [file join [file dirname [info script]] .. scripts oscsim.tcl]

set vdd $::env(SIGNOFF_VDD)

# full bias, then the copy switched onto ibc
proc shift {name code vdd {taps {}}} {
    set keep [expr {$taps ne {} ? [oscsim::tap_vectors] : {}}]
    set segments [list [list $oscsim::first_us $code $vdd 0] [list $oscsim::next_us $code $vdd 1]]
    lassign [oscsim::segment_ends $segments] full_end half_end
    set table [oscsim::run $name -segments $segments -keep $keep -control $taps]
    set f_full [dict get [oscsim::clock_figures $table $vdd $full_end] f_mhz]
    set f_half [dict get [oscsim::clock_figures $table $vdd $half_end] f_mhz]
    puts "bias_half: code $code: $f_full MHz, $f_half MHz at half bias"
    return [list [expr {100.0 * abs($f_half / $f_full - 1.0)}] $table $full_end]
}

lassign [shift bias64 64 $vdd [oscsim::tap_meas [expr {($oscsim::first_us - 0.05) * 1e-6}]]] df64 table64 end64
set code [oscsim::trimmed_code $table64 4.0 $end64]
lassign [shift bias_trim $code $vdd] dftrim
measure::report df_pct [expr {max($df64, $dftrim)}] df_code64_pct $df64 df_trimmed_pct $dftrim trim_code $code
