# startup: start-up from enable at the code in use

source [file join [file dirname [info script]] .. scripts oscsim.tcl]

set vdd $::env(SIGNOFF_VDD)
set cl_pf 0.63
set length_us 5.5
set save {v(clk) v(en) v(vref) v(xdut.xv2i.top) v(xdut.xrcc.vth) v(xdut.up) v(xdut.shr)}

# figures of one start-up run
proc startup_figures {table vdd cl_pf} {
    set data [measure::read_table $table]
    set times [measure::column $data time]
    set half [expr {$vdd / 2.0}]
    set t_en [lindex [measure::crossings $times [measure::column $data v(en)] $half rise] 0]

    # ten good periods against the settled one
    set rises [measure::crossings $times [measure::column $data v(clk)] $half rise]
    set settled [expr {1e-6 / [dict get [oscsim::clock_figures $table $vdd] f_mhz]}]
    set t10 [measure::settle_time $t_en $rises $settled 0.01 10]

    # reference current through the string top, and the top's excursions after enable
    set top [measure::column $data v(xdut.xv2i.top)]
    set iref [expr {[measure::settled_at $times $top [lindex $top end] 0.01] - $t_en}]
    set after {}
    foreach t $times v $top {
        if {$t >= $t_en} {
            lappend after $v
        }
    }
    set after [lsort -real $after]

    # threshold advance at each sensing edge, averaged over whole periods
    set vref [measure::column $data v(vref)]
    set vth [measure::column $data v(xdut.xrcc.vth)]
    set advance {}
    foreach t $times a $vref b $vth {
        lappend advance [expr {$a - $b}]
    }
    set edges [lsort -real [concat $rises [measure::crossings $times [measure::column $data v(clk)] $half fall]]]
    set samples [sample $times $advance $edges]
    set pairs {}
    foreach a [lrange $samples 0 end-1] b [lrange $samples 1 end] {
        lappend pairs [expr {($a + $b) / 2.0}]
    }
    set final [measure::mean [lrange $pairs end-7 end]]
    set peak [lindex [lsort -real $pairs] end]
    set overshoot [expr {max(0.0, 100.0 * ($peak - $final) / $final)}]

    # threshold still while the replica decides, after the chopper has swapped
    set up [measure::column $data v(xdut.up)]
    set droop [changes $times $vth [measure::crossings $times $up $half rise] \
        [measure::crossings $times $up $half fall] 3e-9 0 1e3]

    # charge reaching C_L between shares
    set shr [measure::column $data v(xdut.shr)]
    set charge [changes $times $vth [measure::crossings $times $shr $half fall] \
        [measure::crossings $times $shr $half rise] 0.5e-9 0.1e-9 [expr {1e3 * $cl_pf}]]
    return [dict create t10_us [expr {1e6 * $t10}] iref_us [expr {1e6 * $iref}] \
        top_min_v [lindex $after 0] top_max_v [lindex $after end] \
        adv_overshoot_pct $overshoot adv_mv [expr {1e3 * $final}] \
        vth_droop_mv [measure::worst_abs $droop] cl_charge_fc [measure::worst_abs $charge]]
}

# scaled change of values from each of the last eight starts to the next end
proc changes {times values starts ends lead lag scale} {
    set result {}
    foreach start [lrange $starts end-8 end-1] {
        set end [first_after $ends $start]
        lassign [sample $times $values [list [expr {$start + $lead}] [expr {$end - $lag}]]] a b
        lappend result [expr {$scale * ($b - $a)}]
    }
    return $result
}

proc first_after {times t} {
    foreach x $times {
        if {$x > $t} {
            return $x
        }
    }
    error "startup: nothing after $t"
}

# values at given times, interpolated
proc sample {times values at} {
    set result {}
    set index 1
    foreach t $at {
        while {$index < [llength $times] - 1 && [lindex $times $index] < $t} {
            incr index
        }
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        lappend result [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v1}]
    }
    return $result
}

set code [oscsim::code_in_use]
set table [oscsim::run startup -segments [list [list $length_us $code $vdd 0]] -save $save -preset 0]
set figures [startup_figures $table $vdd $cl_pf]
foreach name {t10_us iref_us adv_overshoot_pct vth_droop_mv cl_charge_fc top_min_v top_max_v adv_mv} {
    measure::report $name [dict get $figures $name]
}
measure::report trim_code $code
