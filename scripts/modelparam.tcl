# mikosc timed model: its parameters from the block benches' waveforms
#
# The model's half-period is
#     T_half = (VREF + V_OFF) * C / I + T_DEL,   I = I64 * (vref / VREF) * (1 + STEP)^(code - 64)
# I comes from the converter run (the mirror's current into an integrator's ramp), STEP
# from the same converter's current at codes 0 and 127; C, V_OFF and T_DEL from the
# decision core run (rcc and the logic with both integrators, fed by bench copies of I):
# C is what each ramp charged from its charge switch to its crossing of the threshold,
# with rcc's inputs on it as the chopper connects them, and V_OFF and T_DEL are the
# residual of offset and delay.
# In the loop the threshold sits below vref by the advance
#     dV = I_sink * P / C_S,  in time dV * C / I = gamma * P / 2,  gamma = 2 * (I_sink / I) * (C / C_S)
# (P the measurement window), so each half-period is
#     T_half = (vref + V_OFF) * C / I + t_d1 + c - dV * C / I
# with t_d1 the sensing delay and c the delay from the sensing edge to the charge switch of
# the ramp that starts. V_OFF is what the charges on the ramps and the threshold leave:
# the threshold's own moves while the comparators decide, less the charge that the
# chopper puts on a ramp as it connects it to the sensing input.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval modelparam {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc modelparam::number {name value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "modelparam: $name is '$value', not a number"
    }
    return $value
}

# the first crossing of level in the given direction at or after a time
proc modelparam::first_after {times values level edge after} {
    foreach t [measure::crossings $times $values $level $edge] {
        if {$t >= $after} {
            return $t
        }
    }
    error "modelparam: no $edge crossing of $level after $after"
}

# ramp from its charge switch to vref: {t_switch t_ramp}; the switch rises through vdd/2
proc modelparam::ramp_time {times vc switch vref vdd after} {
    set t0 [first_after $times $switch [expr {$vdd / 2.0}] rise $after]
    set t1 [first_after $times $vc $vref rise $t0]
    return [list $t0 [expr {$t1 - $t0}]]
}

# slope in V/s of a ramp between two levels, on its last whole passage through both
# (rising if high > low, falling otherwise)
proc modelparam::slope {times values low high} {
    if {$low == $high} {
        error "modelparam: a slope between equal levels"
    }
    set edge [expr {$high > $low ? "rise" : "fall"}]
    set starts [measure::crossings $times $values $low $edge]
    set ends [measure::crossings $times $values $high $edge]
    set best {}
    foreach t0 $starts {
        set t1 {}
        foreach t $ends {
            if {$t > $t0} {
                set t1 $t
                break
            }
        }
        if {$t1 eq {}} {
            break
        }
        # a whole passage: no other start between this one and its end
        set whole 1
        foreach t $starts {
            if {$t > $t0 && $t < $t1} {
                set whole 0
            }
        }
        if {$whole} {
            set best [list $t0 $t1]
        }
    }
    if {$best eq {}} {
        error "modelparam: no passage from $low to $high"
    }
    lassign $best t0 t1
    return [expr {($high - $low) / ($t1 - $t0)}]
}

# delays from each edge in froms to the first edge in tos after it; the last count of them
proc modelparam::delays {froms tos count {limit 1e-7}} {
    set result {}
    foreach t0 $froms {
        foreach t1 $tos {
            if {$t1 > $t0} {
                if {$t1 - $t0 <= $limit} {
                    lappend result [expr {$t1 - $t0}]
                }
                break
            }
        }
    }
    if {[llength $result] < $count} {
        error "modelparam: [llength $result] delays found, $count needed"
    }
    return [lrange $result end-[expr {$count - 1}] end]
}

# geometric trim step in % from the currents at the lowest and highest code: the
# frequency and so the current rise with the code
proc modelparam::step_pct {i_low i_high codes} {
    number "lowest code's current" $i_low
    number "highest code's current" $i_high
    if {$i_low <= 0 || $i_high <= $i_low} {
        error "modelparam: currents $i_low and $i_high do not rise with the code"
    }
    if {$codes < 1} {
        error "modelparam: $codes codes"
    }
    return [expr {100.0 * (pow(double($i_high) / $i_low, 1.0 / $codes) - 1.0)}]
}

# capacitance that a current charged from one level to another in a time
proc modelparam::capacitance {current time v_from v_to} {
    foreach {name value} [list current $current time $time "start level" $v_from "end level" $v_to] {
        number $name $value
    }
    if {$current <= 0 || $time <= 0 || $v_to <= $v_from} {
        error "modelparam: $current A for $time s from $v_from V to $v_to V is no charging ramp"
    }
    return [expr {$current * $time / ($v_to - $v_from)}]
}

# advance gain: 1 when the sink is I/8 and C_S is C/4
proc modelparam::gamma {i_sink slope c_s} {
    foreach {name value} [list "sink current" $i_sink slope $slope C_S $c_s] {
        number $name $value
        if {$value <= 0} {
            error "modelparam: $name is $value"
        }
    }
    return [expr {2.0 * $i_sink / ($slope * $c_s)}]
}

# Residual of the decision core, from its run (all in V and s):
#   v_cross    the threshold where the ramps cross it (mean of the ramps)
#   v_ped      each ramp's level as its charge switch closes: the charge that the chopper
#              left on it when it was connected to the sensing input (mean of the ramps)
#   dv_core    the advance that the core's own sink took from C_S in a window
#   sink_ratio the oscillator's sink current over the core's, in the window
#   t_d1, c    sensing delay, and sensing edge to the charge switch of the ramp that starts
#   c_over_i   the oscillator's C / I at the code of the run
# In the core the threshold sat at vref - dv_core + v_kick; in the oscillator the advance
# is dv_core * sink_ratio (the same window on the same C_S), which in time is the delay
# that it takes back. Returns v_off = v_kick - v_ped and t_del = t_d1 + c - advance * C / I.
proc modelparam::residual {vref v_cross v_ped dv_core sink_ratio t_d1 c c_over_i} {
    foreach {name value} [list vref $vref "crossing threshold" $v_cross pedestal $v_ped \
            advance $dv_core "sink ratio" $sink_ratio "sensing delay" $t_d1 "switch delay" $c \
            "C / I" $c_over_i] {
        number $name $value
    }
    if {$vref <= 0 || $dv_core <= 0 || $sink_ratio <= 0 || $c_over_i <= 0} {
        error "modelparam: vref $vref, advance $dv_core, sink ratio $sink_ratio and C / I $c_over_i must be positive"
    }
    set v_kick [expr {$v_cross - $vref + $dv_core}]
    set v_off [expr {$v_kick - $v_ped}]
    set t_del [expr {$t_d1 + $c - $dv_core * $sink_ratio * $c_over_i}]
    return [dict create v_kick $v_kick v_off $v_off t_del $t_del]
}

# run the model's bench (benches/model_tb.sv around model/mikosc.sv) in Icarus with a
# dict of parameter overrides, the image at the given path; returns what it printed, and
# fails with Icarus's words when it fails to build or run
proc modelparam::icarus {image overrides} {
    variable root
    set command [list iverilog -g2012 -s tb_mikosc_model -o $image]
    dict for {key value} $overrides {
        lappend command -Ptb_mikosc_model.$key=$value
    }
    lappend command [file join $root model mikosc.sv] [file join $root benches model_tb.sv]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "modelparam: iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image} output]} {
        error "modelparam: the model bench failed: $output"
    }
    return $output
}

# the model's half-period at a code, in s (the period equation above)
proc modelparam::half_period {params code vref} {
    foreach key {VREF I C STEP V_OFF T_DEL} {
        if {![dict exists $params $key]} {
            error "modelparam: parameter $key is missing"
        }
        number $key [dict get $params $key]
    }
    set i [expr {[dict get $params I] * $vref / [dict get $params VREF]
        * pow(1.0 + [dict get $params STEP] / 100.0, $code - 64)}]
    return [expr {($vref + [dict get $params V_OFF]) * [dict get $params C] / $i + [dict get $params T_DEL]}]
}
