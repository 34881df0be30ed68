# osc_trim: untrimmed frequency and the margin by which the trim range reaches 4.00 MHz

source [file join [file dirname [info script]] .. scripts oscsim.tcl]

# the run's length in us from the command line; the settle check holds it to account
set length [expr {$argc > 0 ? [lindex $argv 0] : $oscsim::first_us}]
set vdd $::env(SIGNOFF_VDD)
set at [expr {($length - 0.05) * 1e-6}]
set table [oscsim::run trim64 -segments [list [list $length 64 $vdd 0]] \
    -save {v(clk) i(vdd) v(xdut.up) v(xdut.vc1) v(xdut.vc2) v(xdut.xrcc.vth)} -keep [oscsim::tap_vectors] -control [oscsim::tap_meas $at]]
set f64 [dict get [oscsim::clock_figures $table $vdd] f_mhz]

# measurement windows of the last two periods: each must outlast the blanking
set data [measure::read_table $table]
set times [measure::column $data time]
set up [measure::column $data v(xdut.up)]
set half [expr {$vdd / 2.0}]
set windows [lrange [measure::pulse_widths [measure::crossings $times $up $half rise] \
    [measure::crossings $times $up $half fall]] end-3 end]
puts "osc_trim: windows [lmap w $windows {format %.2f [expr {1e9 * $w}]}] ns"
set windows [lsort -real $windows]

# replica start margin: how far the finished ramp rises above V_TH in each of those windows
set margins [lrange [measure::window_margins $times $up $half \
    [measure::column $data v(xdut.xrcc.vth)] \
    [list [measure::column $data v(xdut.vc1)] [measure::column $data v(xdut.vc2)]]] end-3 end]
puts "osc_trim: start margins [lmap m $margins {format %.1f [expr {1e3 * $m}]}] mV"
set codes [oscsim::code_table $f64 [oscsim::read_taps [oscsim::log_of $table]]]
measure::report window_min_ns [expr {1e9 * [lindex $windows 0]}] \
    window_max_ns [expr {1e9 * [lindex $windows end]}] \
    start_margin_mv [expr {1e3 * [lindex [lsort -real $margins] 0]}]
measure::report f_mhz $f64 f_code0_mhz [lindex $codes 0] f_code127_mhz [lindex $codes 127] \
    trim_margin_pct [measure::trim_margin_pct [lindex $codes 0] [lindex $codes 127] 4.0]
