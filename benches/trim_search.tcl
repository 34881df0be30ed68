# trim_search: the best code from one code-64 run and its tap table, then that code and its neighbours

source [file join [file dirname [info script]] .. scripts oscsim.tcl]

set vdd $::env(SIGNOFF_VDD)
set target 4.0
set table [oscsim::run search64 -keep [oscsim::tap_vectors] \
    -control [oscsim::tap_meas [expr {($oscsim::first_us - 0.05) * 1e-6}]]]
set guess [oscsim::trimmed_code $table $target]
puts "trim_search: predicted code $guess"

# the guess and its neighbours in one run
set codes {}
foreach code [list [expr {$guess - 1}] $guess [expr {$guess + 1}]] {
    if {$code >= 0 && $code <= 127} {
        lappend codes $code
    }
}
set segments {}
set first 1
foreach code $codes {
    lappend segments [list [expr {$first ? $oscsim::first_us : $oscsim::next_us}] $code $vdd 0]
    set first 0
}
set table [oscsim::run search -segments $segments]
set best {}
foreach code $codes end [oscsim::segment_ends $segments] {
    set f [dict get [oscsim::clock_figures $table $vdd $end] f_mhz]
    set error [expr {100.0 * abs($f / $target - 1.0)}]
    puts "trim_search: code $code gives $f MHz"
    if {$best eq {} || $error < [lindex $best 1]} {
        set best [list $code $error $f]
    }
}
lassign $best code error f
measure::report f_err_pct $error best_code $code f_mhz $f predicted_code $guess
