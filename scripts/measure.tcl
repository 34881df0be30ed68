# mikosc waveform measurements

namespace eval measure {
    namespace export *
}

# the whole text of a file; a file that cannot be opened fails
proc measure::read_text {path} {
    if {[catch {open $path r} handle]} {
        error "measure: cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# read a wrdata table with a name row
proc measure::read_table {path} {
    if {![file exists $path]} {
        error "measure: no table at $path"
    }
    set f [open $path r]
    set lines [split [string trim [read $f]] "\n"]
    close $f
    if {[llength $lines] < 3} {
        error "measure: $path holds fewer than two samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "measure: $path has no row of names"
    }
    foreach name $names {
        set columns($name) {}
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "measure: $path line $row has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names value $fields {
            if {![regexp $number $value]} {
                error "measure: $path line $row: '$value' is not a number"
            }
            lappend columns($name) [expr {double($value)}]
        }
    }
    return [array get columns]
}

# pick one column of a table
proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column '$name' (has [lsort [dict keys $table]])"
    }
    return [dict get $table $name]
}

# interpolated level crossings, edge rise or fall
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not '$edge'"
    }
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$edge eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$hit} {
            lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# differences of successive times
proc measure::periods {edges} {
    set result {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        lappend result [expr {$b - $a}]
    }
    return $result
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# width of each high pulse, from each rise to the first fall after it
proc measure::pulse_widths {rises falls} {
    set widths {}
    foreach start $rises {
        foreach t $falls {
            if {$t > $start} {
                lappend widths [expr {$t - $start}]
                break
            }
        }
    }
    if {[llength $widths] == 0} {
        error "measure: no whole pulse"
    }
    return $widths
}

# frequency in MHz over the last count periods; with an end time, the clock must still run there
proc measure::frequency_mhz {edges count {end {}}} {
    set all [periods $edges]
    if {[llength $all] < $count} {
        error "measure: [llength $all] periods, $count needed"
    }
    set period [mean [lrange $all end-[expr {$count - 1}] end]]
    if {$end ne {} && $end - [lindex $edges end] > 2.0 * $period} {
        error "measure: the clock stopped at [lindex $edges end] s, before the end at $end s"
    }
    return [expr {1e-6 / $period}]
}

# drift of the last count periods against the count before them, in %
proc measure::drift_pct {edges count} {
    set all [periods $edges]
    if {[llength $all] < 2 * $count} {
        error "measure: [llength $all] periods, [expr {2 * $count}] needed to see the drift"
    }
    set last [mean [lrange $all end-[expr {$count - 1}] end]]
    set before [mean [lrange $all end-[expr {2 * $count - 1}] end-$count]]
    return [expr {100.0 * ($last / $before - 1.0)}]
}

# frequency in MHz over the last count periods, which must agree with the count before
# them within tolerance (in %)
proc measure::settled_frequency_mhz {edges count tolerance {end {}}} {
    set f [frequency_mhz $edges $count $end]
    set drift [drift_pct $edges $count]
    if {abs($drift) > $tolerance} {
        error "measure: not settled: the last $count periods differ by [format %.3f $drift] % from the $count before, more than $tolerance %"
    }
    return $f
}

# high time over period, in %, over the last count periods
proc measure::duty_pct {rises falls count} {
    set all [periods $rises]
    if {[llength $all] < $count} {
        error "measure: [llength $all] periods, $count needed"
    }
    set high {}
    foreach start [lrange $rises end-$count end-1] period [lrange $all end-[expr {$count - 1}] end] {
        set fall {}
        foreach t $falls {
            if {$t > $start} {
                set fall $t
                break
            }
        }
        if {$fall eq {} || $fall - $start >= $period} {
            error "measure: no fall inside the period from $start"
        }
        lappend high [expr {($fall - $start) / $period}]
    }
    return [expr {100.0 * [mean $high]}]
}

# time from start to the beginning of the count-th of count periods in a row within tolerance
proc measure::settle_time {start edges settled tolerance count} {
    set all [periods $edges]
    set run 0
    set index 0
    foreach period $all {
        if {[lindex $edges $index] >= $start && abs($period / $settled - 1.0) <= $tolerance} {
            incr run
            if {$run == $count} {
                return [expr {[lindex $edges $index] - $start}]
            }
        } else {
            set run 0
        }
        incr index
    }
    error "measure: no $count periods in a row within [expr {100 * $tolerance}] % of $settled"
}

# the time after which values stay within tolerance of final
proc measure::settled_at {times values final tolerance} {
    if {$final == 0} {
        error "measure: a final value of 0 has no relative tolerance"
    }
    set last {}
    foreach t $times v $values {
        if {abs($v / $final - 1.0) > $tolerance} {
            set last $t
        }
    }
    if {$last eq {}} {
        return [lindex $times 0]
    }
    if {$last == [lindex $times end]} {
        error "measure: never settles within [expr {100 * $tolerance}] % of $final"
    }
    return $last
}

# time average of a sampled signal between two times
proc measure::average {times values from to} {
    if {$to <= $from} {
        error "measure: an average from $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "measure: $from to $to lies outside the record"
    }
    set area 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b > $a && $t1 > $t0} {
            set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
            set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [expr {$area / ($to - $from)}]
}

# highest ramp above the threshold inside each window (rise to fall of the window
# signal): the replica's start margin, in V, one for each whole window
proc measure::window_margins {times window level vth ramps} {
    set opens [crossings $times $window $level rise]
    if {[catch {pulse_widths $opens [crossings $times $window $level fall]} widths]} {
        error "measure: no whole window"
    }
    set margins {}
    foreach open $opens width $widths {
        if {$width eq {}} {
            break
        }
        set close [expr {$open + $width}]
        set best {}
        set index 0
        foreach t $times {
            if {$t >= $open && $t <= $close} {
                foreach ramp $ramps {
                    set above [expr {[lindex $ramp $index] - [lindex $vth $index]}]
                    if {$best eq {} || $above > $best} {
                        set best $above
                    }
                }
            }
            incr index
        }
        if {$best ne {}} {
            lappend margins $best
        }
    }
    if {[llength $margins] == 0} {
        error "measure: no whole window"
    }
    return $margins
}

# largest magnitude
proc measure::worst_abs {values} {
    if {[llength $values] == 0} {
        error "measure: worst of nothing"
    }
    set worst 0.0
    foreach v $values {
        if {abs($v) > $worst} {
            set worst [expr {abs($v)}]
        }
    }
    return $worst
}

# (max - min) / mean, in %
proc measure::spread_pct {values} {
    if {[llength $values] < 2} {
        error "measure: a spread needs two values"
    }
    set sorted [lsort -real $values]
    return [expr {100.0 * ([lindex $sorted end] - [lindex $sorted 0]) / [mean $values]}]
}

# largest step between neighbours, in % of the lower one
proc measure::step_max_pct {values} {
    if {[llength $values] < 2} {
        error "measure: steps need two values"
    }
    set worst 0.0
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        if {$a <= 0 || $b <= 0} {
            error "measure: a step from $a to $b is not between positive values"
        }
        set step [expr {100.0 * (max($a, $b) / min($a, $b) - 1.0)}]
        if {$step > $worst} {
            set worst $step
        }
    }
    return $worst
}

# how far inside [low, high] the target lies, in % of the target
proc measure::trim_margin_pct {low high target} {
    if {$low > $high} {
        error "measure: the trim range runs from $low down to $high"
    }
    return [expr {100.0 * min(($high - $target), ($target - $low)) / $target}]
}

# index of the value nearest the target
proc measure::nearest {values target} {
    if {[llength $values] == 0} {
        error "measure: nearest of nothing"
    }
    set best 0
    set index 0
    foreach v $values {
        if {abs($v - $target) < abs([lindex $values $best] - $target)} {
            set best $index
        }
        incr index
    }
    return $best
}

# print figures as name = number
proc measure::report {args} {
    foreach {name value} $args {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "measure: figure $name is '$value', not a number"
        }
        puts [format "%s = %.6g" $name $value]
    }
}
