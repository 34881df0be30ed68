# rcc_bias: decision time of rcc alone at full and half comparator bias

source [file join [file dirname [info script]] .. scripts oscsim.tcl]

# Run length and settle rule: a run starts from C_S and C_L at vref and is judged on its
# last periods, which must agree with the ones before them as in the whole oscillator; at
# ss_cold and ff_hot the periods still moved by 0.2 % to 0.5 % a period after 2 us
set run_us 4.0
set vdd [oscsim::env SIGNOFF_VDD]
set dir [oscsim::env SIGNOFF_DIR]
set root $oscsim::root

# write the deck: full bias (5 uA at ibc), then the bench reference halved
set deck [file join $dir rcc_bias.sp]
set tables [list [file join $dir rcc_bias_full.txt] [file join $dir rcc_bias_half.txt]]
set log [file join $dir rcc_bias.log]
set save {v(s) v(r) v(vc1) v(vc2) v(vref) v(up) v(shr) v(pre)}
set text "* rcc_bias: rcc alone, comparator bias full and halved\n"
append text ".include [oscsim::env SIGNOFF_HEADER]\n"
append text ".include [oscsim::env SIGNOFF_NETLIST]\n"
append text ".include [file join $root benches rcc_alone.spice]\n"
append text ".include [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]\n"
append text ".param ibc=5u iint=10u\n"
append text "vdd vdd_src 0 $vdd\nrvdd vdd_src vdd 1\ncvdd vdd 0 100p\n"
append text "vvss vss 0 0\n"
append text "vvref vref_src 0 0.5\nrvref vref_src vref 1k\n"
append text "ven en_src 0 pwl(0 0 20n 0 20.2n $vdd)\nren en_src en 1k\n"
append text "xdut vdd vss en vc1 vc2 vref ib s r ph phb rw1 rw1b rw2 rw2b up upb pre preb shr shrb rcc_alone\n"
append text ".option klu\n"
append text ".tran 0.2n ${run_us}u\n"
append text ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
append text "save [join $save]\n"
append text "run\nwrdata [lindex $tables 0] [join $save]\n"
append text "alterparam ibc=2.5u\nreset\n"
append text "run\nwrdata [lindex $tables 1] [join $save]\n"
append text ".endc\n.end\n"

# run it; any ngspice error fails the bench
oscsim::simulate rcc_bias $deck $log $text

# Settled half-period from the sensing edges. With I and C held by the stand-ins, the
# half-period moves only as the compensated decision time does (the comparator's delay
# less the threshold advance), so its shift is the row's figure.
proc rcc_bias_half_period {table vdd} {
    set data [measure::read_table $table]
    set times [measure::column $data time]
    set rises [measure::crossings $times [measure::column $data v(s)] [expr {$vdd / 2.0}] rise]
    set f [measure::settled_frequency_mhz $rises $oscsim::count $oscsim::settle_pct [lindex $times end]]
    return [expr {0.5e-6 / $f}]
}

set half_full [rcc_bias_half_period [lindex $tables 0] $vdd]
set half_half [rcc_bias_half_period [lindex $tables 1] $vdd]
puts [format "rcc_bias: half-period %.4f ns at full bias, %.4f ns at half bias" \
    [expr {1e9 * $half_full}] [expr {1e9 * $half_half}]]
measure::report shift_pct [expr {100.0 * abs($half_half - $half_full) / $half_full}] \
    shift_ns [expr {1e9 * abs($half_half - $half_full)}] \
    half_period_ns [expr {1e9 * $half_full}]
