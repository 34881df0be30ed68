# model: the timed model's parameters from block runs at this corner, the model's
# frequency in Icarus, and its error against the whole oscillator at the same corner and code
#
# 1. ramp: the converter, the mirror and both integrators, with rcc as the integrators'
#    load; gives I, the advance gain's parts (the I/8 sink and C_S), the trim step, the
#    start-up time, and the comparators' bias and the park voltage for the core run
# 2. core: rcc with the logic and its timer and both integrators, fed by bench copies of
#    the ramp run's currents; gives C and the residual of offset and delay
# 3. the model (model/mikosc.sv) in Icarus at code 64, with those parameters
# 4. the whole oscillator at code 64, for err_pct

source [file join [file dirname [info script]] .. scripts oscsim.tcl]
source [file join [file dirname [info script]] .. scripts modelparam.tcl]

set vdd [oscsim::env SIGNOFF_VDD]
set dir [oscsim::env SIGNOFF_DIR]
set root $oscsim::root
set vref 0.5
set code 64

# Ramp run timing, in s: enable at 20 ns, the ramp of integrator 1 after the converter
# has settled (within 1 % by 1.9 us at every corner: v2i_start and startup), then the
# loop's sink on C_S for 20 ns
set t_ramp 2.5e-6
set t_sink [expr {$t_ramp + 0.25e-6}]
set t_end [expr {$t_sink + 0.03e-6}]

# one level a control line, switched once at t; through 1 kOhm like a kit cell's output
proc control {name from to t vdd} {
    set a [expr {$from ? $vdd : 0}]
    set b [expr {$to ? $vdd : 0}]
    if {$t eq {}} {
        return "v$name ${name}_src 0 $a\nr$name ${name}_src $name 1k\n"
    }
    return "v$name ${name}_src 0 pwl(0 $a [format %.6g $t] $a [format %.6g [expr {$t + 0.1e-9}]] $b)\nr$name ${name}_src $name 1k\n"
}

# trim inputs at a code, as DC sources through 1 kOhm (altered for the other codes)
proc trim_sources {code vdd} {
    set text ""
    for {set bit 0} {$bit < 7} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
        append text "vtrim$bit trim${bit}_src 0 dc $level\nrtrim$bit trim${bit}_src trim$bit 1k\n"
    }
    return $text
}

proc alter_code {code vdd} {
    set text ""
    for {set bit 0} {$bit < 7} {incr bit} {
        append text "alter vtrim$bit = [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
    }
    return $text
}

# ---- 1. ramp run ----
set table [file join $dir ramp.txt]
set text "* model ramp: converter, mirror and integrators at code $code, rcc as their load\n"
append text ".include [oscsim::env SIGNOFF_HEADER]\n.include [oscsim::env SIGNOFF_NETLIST]\n"
append text "vdd vdd_src 0 $vdd\nrvdd vdd_src vdd 1\ncvdd vdd 0 100p\nvvss vss 0 0\n"
append text "vvref vref_src 0 $vref\nrvref vref_src vref 1k\n"
# en rises at 20 ns in the transient; high in the operating points at the other codes
append text "ven en_src 0 dc $vdd pwl(0 0 20n 0 20.2n $vdd)\nren en_src en 1k\n"
append text [trim_sources $code $vdd]
append text "xv2i vdd vss en vref trim0 trim1 trim2 trim3 trim4 trim5 trim6 pg pc v2i\n"
append text "xmirror vdd vss en pg pc ich1m ich2 idis1 idis2 icpm ibcm park mirror\n"
# ammeters of the charge current, the loop's sink and the comparators' bias
append text "vich ich1m ich1 0\nvicp icpm icp 0\nvibc ibcm ibc 0\n"
append text "xinteg1 vdd vss ich1 idis1 vc1 chg1 chg1b dis1 dis1b rst1 rst1b park integ\n"
append text "xinteg2 vdd vss ich2 idis2 vc2 chg2 chg2b dis2 dis2b rst2 rst2b park integ\n"
append text "xrcc vdd vss en vc1 vc2 vref ibc icp ph phb rw1 rw1b rw2 rw2b up upb pre preb shr shrb s r rcc\n"
# integrator 1 leaves reset, then charges 10 ns later, in phase A (its ramp on the sensing
# input); the other integrator stays in reset; then C_S is let go and sunk by up
append text [control rst1 1 0 $t_ramp $vdd][control rst1b 0 1 $t_ramp $vdd]
append text [control chg1 0 1 [expr {$t_ramp + 10e-9}] $vdd][control chg1b 1 0 [expr {$t_ramp + 10e-9}] $vdd]
append text [control pre 1 0 [expr {$t_sink - 5e-9}] $vdd][control preb 0 1 [expr {$t_sink - 5e-9}] $vdd]
append text [control up 0 1 $t_sink $vdd][control upb 1 0 $t_sink $vdd]
foreach {name level} {dis1 0 dis1b 1 chg2 0 chg2b 1 dis2 0 dis2b 1 rst2 1 rst2b 0
        ph 0 phb 1 rw1 0 rw1b 1 rw2 0 rw2b 1 shr 0 shrb 1} {
    append text [control $name $level $level {} $vdd]
}
append text "cw_pg pg vss 10f\ncw_pc pc vss 10f\ncw_ich1 ich1 vss 8f\ncw_ich2 ich2 vss 8f\n"
append text "cw_idis1 idis1 vss 8f\ncw_idis2 idis2 vss 8f\ncw_park park vss 10f\ncw_icp icp vss 8f\n"
append text "cw_ibc ibc vss 8f\ncw_s s vss 5f\ncw_r r vss 5f\n"
# C_L floats once en is high: start it where the loop settles
append text ".ic v(xrcc.vth)=[oscsim::preset_threshold]\n"
append text ".option klu\n.tran 0.2n [format %.6g $t_end]\n"
set save {v(vc1) i(vich) i(vicp) i(vibc) v(chg1) v(xrcc.cs) v(up) v(park) v(vref)}
append text ".control\nset num_threads=1\nsave [join $save]\nrun\n"
append text "set wr_singlescale\nset wr_vecnames\nwrdata $table [join $save]\n"
foreach other {0 127} {
    append text [alter_code $other $vdd]
    append text "op\nlet i_code = i(vich)\necho \"ich_code$other = \$&i_code\"\n"
}
append text ".endc\n.end\n"
oscsim::simulate ramp [file join $dir ramp.sp] [file join $dir ramp.log] $text

set data [measure::read_table $table]
set times [measure::column $data time]
set ich [measure::column $data i(vich)]
set vref_node [lindex [measure::column $data v(vref)] [lsearch -real -sorted -bisect $times $t_ramp]]
lassign [modelparam::ramp_time $times [measure::column $data v(vc1)] [measure::column $data v(chg1)] \
    $vref_node $vdd $t_ramp] t_chg t_ramp_s
set i_ramp [measure::average $times $ich $t_chg [expr {$t_chg + $t_ramp_s}]]
set c_chain [expr {$i_ramp * $t_ramp_s / $vref_node}]
set slope [modelparam::slope $times [measure::column $data v(vc1)] 0.1 0.4]
set pedestal [expr {$t_ramp_s - $vref_node / $slope}]
# the converter settled: the charge current (dumped while integrator 1 is in reset)
# within 1 % of its value at the ramp
set i_settled [measure::average $times $ich [expr {$t_ramp - 0.1e-6}] $t_ramp]
set before [lmap t $times {expr {$t < $t_ramp ? $t : [break]}}]
set t_start [expr {[measure::settled_at $before [lrange $ich 0 [expr {[llength $before] - 1}]] \
    $i_settled 0.01] - 20e-9}]
set i_sink [expr {-[measure::average $times [measure::column $data i(vicp)] \
    [expr {$t_sink + 5e-9}] [expr {$t_sink + 25e-9}]]}]
set cs_slope [modelparam::slope $times [measure::column $data v(xrcc.cs)] \
    [expr {$vref_node - 0.01}] [expr {$vref_node - 0.03}]]
set c_s [expr {$i_sink / -$cs_slope}]
set i_bc [measure::average $times [measure::column $data i(vibc)] [expr {$t_ramp - 0.1e-6}] $t_ramp]
set v_park [measure::average $times [measure::column $data v(park)] [expr {$t_ramp - 0.1e-6}] $t_ramp]
set f [open [file join $dir ramp.log] r]
set log [read $f]
close $f
foreach other {0 127} {
    if {![regexp -line "^ich_code$other = (\\S+)" $log -> i_code($other)]} {
        error "model: no current at code $other in ramp.log"
    }
}
set step [modelparam::step_pct $i_code(0) $i_code(127) 127]
puts [format "model: ramp %.3f ns to %.4f V at %.4f uA (C %.4f pF), slope %.4f mV/ns, pedestal %.3f ns" \
    [expr {1e9 * $t_ramp_s}] $vref_node [expr {1e6 * $i_ramp}] [expr {1e12 * $c_chain}] \
    [expr {1e-6 * $slope}] [expr {1e9 * $pedestal}]]
puts [format "model: sink %.4f uA, C_S %.4f pF, bias %.3f uA, park %.3f V, settled %.3f us" \
    [expr {1e6 * $i_sink}] [expr {1e12 * $c_s}] [expr {1e6 * $i_bc}] $v_park [expr {1e6 * $t_start}]]

# ---- 2. decision core run ----
set length $oscsim::first_us
set table [file join $dir core.txt]
set text "* model core: rcc, logic and timer with both integrators, from bench copies\n"
append text ".include [oscsim::env SIGNOFF_HEADER]\n.include [oscsim::env SIGNOFF_NETLIST]\n"
append text ".include [file join $root benches core_alone.spice]\n"
append text [format ".param iint=%.6g ibc=%.6g vpark=%.6g\n" $i_ramp $i_bc $v_park]
append text "vdd vdd_src 0 $vdd\nrvdd vdd_src vdd 1\ncvdd vdd 0 100p\nvvss vss 0 0\n"
append text "vvref vref_src 0 $vref\nrvref vref_src vref 1k\n"
append text "ven en_src 0 $vdd\nren en_src en 1k\n"
append text "xdut vdd vss en vref s r clk core_alone\n"
append text "vload vdd_load 0 $vdd\nxclkload clk vss vss vdd_load vdd_load clk_out sky130_fd_sc_hd__buf_2\n"
append text "cclk_out clk_out vss 20f\n"
append text [oscsim::preset_ic $vdd [oscsim::preset_threshold]]
append text ".option klu\n.tran 0.2n [format %.6g [expr {$length * 1e-6}]]\n"
set save {v(s) v(clk) v(xdut.vc1) v(xdut.vc2) v(xdut.xrcc.vth) v(xdut.xrcc.cs) v(xdut.chg1)
    v(xdut.chg2) v(xdut.up) i(v.xdut.vicp) i(v.xdut.vich1) i(v.xdut.vich2)}
append text ".control\nset num_threads=1\nsave [join $save]\nrun\n"
append text "set wr_singlescale\nset wr_vecnames\nwrdata $table [join $save]\n.endc\n.end\n"
oscsim::simulate core [file join $dir core.sp] [file join $dir core.log] $text

# From its last periods: the threshold where each ramp crosses it, each ramp's level as
# its charge switch closes, the sensing delay, the delay from a sensing edge to the
# charge switch of the ramp that starts, and the advance that the sink takes from C_S in
# each window (with the sink's current then). The core's ramps come from plain copies of
# the bench reference, a little slower than the mirror's and bent by the copies' output
# conductance, so only levels and delays are taken from them, never their slope.
set data [measure::read_table $table]
set times [measure::column $data time]
set half [expr {0.5e-6 / [dict get [oscsim::clock_figures $table $vdd] f_mhz]}]
set s [measure::column $data v(s)]
set s_edges [lsort -real [concat [measure::crossings $times $s [expr {$vdd / 2.0}] rise] \
    [measure::crossings $times $s [expr {$vdd / 2.0}] fall]]]
set vth [measure::column $data v(xdut.xrcc.vth)]
set v_cross {}
set v_ped {}
set t_d1 {}
set c_delay {}
set c_ramps {}
foreach ramp {vc1 vc2} switch {chg1 chg2} meter {vich1 vich2} {
    set vc [measure::column $data v(xdut.$ramp)]
    set above [lmap v $vc t $vth {expr {$v - $t}}]
    set crossing [lindex [measure::crossings $times $above 0 rise] end]
    set vx [lindex $vth [lsearch -real -sorted -bisect $times $crossing]]
    # the last close of the charge switch before that crossing
    set closes [lmap t [measure::crossings $times [measure::column $data v(xdut.$switch)] \
        [expr {$vdd / 2.0}] rise] {expr {$t < $crossing ? $t : [continue]}}]
    if {$closes eq {}} {
        error "model: no charge switch of $ramp before its last crossing"
    }
    set closes [lindex $closes end]
    set vp [lindex $vc [lsearch -real -sorted -bisect $times $closes]]
    set current [measure::average $times [measure::column $data i(v.xdut.$meter)] $closes $crossing]
    lappend c_ramps [modelparam::capacitance $current [expr {$crossing - $closes}] $vp $vx]
    lappend v_cross $vx
    lappend v_ped $vp
    lappend t_d1 {*}[modelparam::delays [list $crossing] $s_edges 1]
    lappend c_delay {*}[modelparam::delays $s_edges [list $closes] 1]
}
set c_int [measure::mean $c_ramps]
set up [measure::column $data v(xdut.up)]
set cs [measure::column $data v(xdut.xrcc.cs)]
set sink [measure::column $data i(v.xdut.vicp)]
set opens [lrange [measure::crossings $times $up [expr {$vdd / 2.0}] rise] end-1 end]
set advances {}
set sinks {}
foreach open $opens {
    set close [modelparam::first_after $times $up [expr {$vdd / 2.0}] fall $open]
    lappend advances [expr {[lindex $cs [lsearch -real -sorted -bisect $times [expr {$open - 0.2e-9}]]]
        - [lindex $cs [lsearch -real -sorted -bisect $times [expr {$close + 0.5e-9}]]]}]
    lappend sinks [measure::average $times $sink $open $close]
}
set v_cross [measure::mean $v_cross]
set v_ped [measure::mean $v_ped]
set t_d1 [measure::mean $t_d1]
set c_delay [measure::mean $c_delay]
set dv_core [measure::mean $advances]
set core_sink [measure::mean $sinks]
set gamma [modelparam::gamma $i_sink [expr {$i_ramp / $c_int}] $c_s]
set residual [modelparam::residual $vref_node $v_cross $v_ped $dv_core [expr {$i_sink / $core_sink}] \
    $t_d1 $c_delay [expr {$c_int / $i_ramp}]]
puts [format "model: core half-period %.3f ns, threshold %.4f V at the crossings, pedestal %.4f V" \
    [expr {1e9 * $half}] $v_cross $v_ped]
puts [format "model: core sensing delay %.3f ns, switch delay %.3f ns, advance %.3f mV at %.4f uA" \
    [expr {1e9 * $t_d1}] [expr {1e9 * $c_delay}] [expr {1e3 * $dv_core}] [expr {1e6 * $core_sink}]]
puts [format "model: C %.4f pF (ramps %s pF), advance gain %.4f" [expr {1e12 * $c_int}] \
    [lmap c $c_ramps {format %.4f [expr {1e12 * $c}]}] $gamma]
puts [format "model: residual offset %.3f mV (threshold kick %.3f mV), delay %.3f ns" \
    [expr {1e3 * [dict get $residual v_off]}] [expr {1e3 * [dict get $residual v_kick]}] \
    [expr {1e9 * [dict get $residual t_del]}]]

# ---- 3. the model in Icarus ----
set params [dict create VREF $vref_node I $i_ramp C $c_int STEP $step \
    V_OFF [dict get $residual v_off] T_DEL [dict get $residual t_del] T_START $t_start]
set f [open [file join $dir model_params.txt] w]
puts $f "# mikosc model parameters at corner [oscsim::env SIGNOFF_CORNER], written by benches/model.tcl"
dict for {key value} $params {
    puts $f [format "%-8s %.9g" $key $value]
}
close $f
set overrides [dict map {key value} $params {format %.9g $value}]
dict set overrides CODE $code
dict set overrides VREF_IN $vref_node
dict set overrides VDD_IN $vdd
set output [modelparam::icarus [file join $dir model.vvp] $overrides]
puts $output
if {![regexp -line {^f_mhz = (\S+)$} $output -> f_model]} {
    error "model: the model bench printed no frequency"
}
if {![regexp -line {^t_first_us = (\S+)$} $output -> t_first]} {
    error "model: the model bench printed no first edge"
}
set f_equation [expr {0.5e-6 / [modelparam::half_period $params $code $vref_node]}]

# ---- 4. the whole oscillator ----
set table [oscsim::run model_osc]
set f_osc [dict get [oscsim::clock_figures $table $vdd] f_mhz]
puts [format "model: %.5f MHz from the model, %.5f MHz from its equation, %.5f MHz on transistors" \
    $f_model $f_equation $f_osc]

measure::report err_pct [expr {100.0 * abs($f_model / $f_osc - 1.0)}] \
    f_model_mhz $f_model f_osc_mhz $f_osc \
    i_ua [expr {1e6 * $i_ramp}] c_pf [expr {1e12 * $c_int}] step_pct $step \
    t_start_us [expr {1e6 * $t_start}] t_del_ns [expr {1e9 * [dict get $residual t_del]}] \
    v_off_mv [expr {1e3 * [dict get $residual v_off]}] gain $gamma t_first_us $t_first
