# supply: frequency spread over 1.62 V to 1.98 V at fixed trim, at code 64 and at the code in use

source [file join [file dirname [info script]] .. scripts oscsim.tcl]

set corner_vdd $::env(SIGNOFF_VDD)
set supplies {1.62 1.8 1.98}
if {$corner_vdd ni $supplies} {
    error "supply: the corner's supply $corner_vdd V is not one of $supplies"
}

# the corner's own supply first, then the other two
set order [concat [list $corner_vdd] [lsearch -all -inline -not -exact $supplies $corner_vdd]]

proc spread {name code order {taps {}}} {
    set keep [expr {$taps ne {} ? [oscsim::tap_vectors] : {}}]
    set segments {}
    set first 1
    foreach vdd $order {
        lappend segments [list [expr {$first ? $oscsim::first_us : $oscsim::next_us}] $code $vdd 0]
        set first 0
    }
    set table [oscsim::run $name -segments $segments -keep $keep -control $taps]
    set freqs {}
    foreach vdd $order end [oscsim::segment_ends $segments] {
        set f [dict get [oscsim::clock_figures $table $vdd $end] f_mhz]
        puts "supply: code $code at $vdd V: $f MHz"
        lappend freqs $f
    }
    return [list [measure::spread_pct $freqs] $table [lindex [oscsim::segment_ends $segments] 0]]
}

lassign [spread supply64 64 $order [oscsim::tap_meas [expr {($oscsim::first_us - 0.05) * 1e-6}]]] df64 table64 end64
set code [oscsim::trimmed_code $table64 4.0 $end64]
lassign [spread supply_trim $code $order] dftrim
measure::report df_pct [expr {max($df64, $dftrim)}] df_code64_pct $df64 df_trimmed_pct $dftrim trim_code $code
