# mikosc whole-oscillator runs for command benches

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval oscsim {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Run lengths in us: the first segment from the preset, and each later one after a
    # step; longer at the slow process, whose loop settles over more periods with rcc
    # extracted (set by lengths below from the process that signoff runs at). With rcc
    # extracted the periods after a bias step still moved by 0.19 % after 1.3 us at tt.
    variable lengths {ss {2.6 1.8}}
    variable lengths_other {2.0 1.8}
    variable first_us
    variable next_us
    lassign $lengths_other first_us next_us

    # Length of the short run that finds the code in use, in us: from the preset, the
    # code at 1.2 us equals the one at 1.4 us at all three corners (supply runs by hand on
    # the schematic)
    variable code_us 1.2

    # Preset threshold for runs that start enabled, by process: near where the loop
    # settles at code 64 with rcc extracted (0.4555 V at tt, 0.4475 V at ss_cold, 0.4545 V
    # at ff_hot at the clock's rising edges, osc_trim runs by hand), so that it settles
    # within a few periods; and a guess of the gate line that keeps the operating point
    # off the converter's zero-current state
    variable preset_vth {tt 0.455 ss 0.447 ff 0.454}
    variable preset_vth_other 0.452
    variable preset_pg 1.2

    # Periods averaged for a figure, and the drift against as many before them that
    # still counts as settled, in %
    variable count 2
    variable settle_pct 0.15
}


proc oscsim::env {name} {
    if {![info exists ::env($name)]} {
        error "oscsim: $name is not set; run this under signoff"
    }
    return $::env($name)
}

# piecewise-linear source of one level a segment, with ramps at the boundaries
proc oscsim::pwl {levels lengths ramp {delay 0}} {
    set points [list 0 [expr {$delay > 0 ? 0 : [lindex $levels 0]}]]
    if {$delay > 0} {
        lappend points [format %.4g $delay] 0 [format %.4g [expr {$delay + 1e-9}]] [lindex $levels 0]
    }
    set t 0.0
    set previous [lindex $levels 0]
    foreach level $levels length $lengths {
        if {$level != $previous} {
            lappend points [format %.6g $t] $previous [format %.6g [expr {$t + $ramp}]] $level
        }
        set t [expr {$t + $length}]
        set previous $level
    }
    return "pwl([join $points])"
}

# the entry of a table by process for the process that signoff runs at, or other
proc oscsim::by_process {table other} {
    set process [env SIGNOFF_PROCESS]
    return [expr {[dict exists $table $process] ? [dict get $table $process] : $other}]
}

# the preset threshold for the process that signoff runs at
proc oscsim::preset_threshold {} {
    variable preset_vth
    variable preset_vth_other
    return [by_process $preset_vth $preset_vth_other]
}

# .ic lines that start the core enabled and near its settled state (see oscsim::run):
# both ramps at 0 V, C_S at vref, the threshold and the replica's floating input at vth,
# and the phase, replica phase and taken latches low at their outputs and storage nodes
# (the kit cells' own node names); high is the supply
proc oscsim::preset_ic {high vth} {
    set text ".ic v(xdut.vc1)=0 v(xdut.vc2)=0 v(xdut.xrcc.vth)=$vth v(xdut.xrcc.cs)=0.5\n"
    append text "+ v(xdut.xrcc.rp)=$vth\n"
    foreach latch {phase rphase} {
        append text "+ v(xdut.xlogic.$latch)=0 v(xdut.xlogic.xu_$latch.a_561_413#)=0"
        append text " v(xdut.xlogic.xu_$latch.a_724_21#)=$high\n"
    }
    append text "+ v(xdut.xlogic.taken)=0 v(xdut.xlogic.xu_taken.a_711_21#)=$high\n"
    return $text
}

# the run lengths for the process that signoff runs at, into first_us and next_us
proc oscsim::lengths {} {
    variable lengths
    variable lengths_other
    variable first_us
    variable next_us
    lassign [by_process $lengths $lengths_other] first_us next_us
    return [list $first_us $next_us]
}

# write a deck and run it in ngspice; any error in its log fails the run
proc oscsim::simulate {name deck log text} {
    set f [open $deck w]
    puts -nonewline $f $text
    close $f

    puts "oscsim: running $name"
    set start [clock milliseconds]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "oscsim: ngspice failed on $name ($message); see $log"
    }
    set f [open $log r]
    set output [read $f]
    close $f
    foreach line [split $output "\n"] {
        if {[regexp -nocase {^\s*(error|fatal)} $line] || [string match "*could not find*" $line]
                || [string match "*Timestep too small*" $line] || [string match "*singular matrix*" $line]} {
            error "oscsim: $name: $line (see $log)"
        }
    }
    puts [format "oscsim: %s took %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# write and run one deck; returns the path of its table
# Each segment is {length_us code vdd half}: the run steps the trim code, the supply and
# the bias copy at the segment boundaries. A run starts enabled from its operating point
# unless -preset is 0, when en rises 20 ns after the start. -fixture names the files that
# define xdut, the top level first, from the project's root.
proc oscsim::run {name args} {
    variable root
    set options [dict merge [dict create \
        -segments [list [list $oscsim::first_us 64 [env SIGNOFF_VDD] 0]] -step 0.2n \
        -save {v(clk) i(vdd)} -keep {} -temp {} -control {} -preset 1 \
        -fixture {spice/mikosc.spice benches/fixture.spice}] $args]
    set dir [env SIGNOFF_DIR]
    set deck [file join $dir $name.sp]
    set table [file join $dir $name.txt]
    set log [file join $dir $name.log]
    file delete -force $table

    set lengths {}
    set codes {}
    set supplies {}
    set halves {}
    foreach segment [dict get $options -segments] {
        lassign $segment length code vdd half
        if {![string is integer -strict $code] || $code < 0 || $code > 127} {
            error "oscsim: trim code '$code' is not 0 to 127"
        }
        lappend lengths [expr {$length * 1e-6}]
        lappend codes $code
        lappend supplies $vdd
        lappend halves [expr {$half ? $vdd : 0}]
    }
    set tstop [tcl::mathop::+ {*}$lengths]

    set text "* mikosc $name\n"
    append text ".include [env SIGNOFF_HEADER]\n"
    if {[dict get $options -temp] ne {}} {
        append text ".temp [dict get $options -temp]\n"
    }
    append text ".include [env SIGNOFF_NETLIST]\n"
    foreach file [dict get $options -fixture] {
        append text ".include [file join $root $file]\n"
    }
    # supply through 1 Ohm onto 100 pF of decoupling beside the block
    append text "vdd vdd_src 0 [pwl $supplies $lengths 300e-9]\n"
    append text "rvdd vdd_src vdd 1\ncvdd vdd 0 100p\n"
    append text "vload vdd_load 0 [pwl $supplies $lengths 300e-9]\n"
    if {[dict get $options -preset]} {
        # Enabled from the operating point, with both ramps at 0 V, C_S at vref and the
        # threshold preset near where the loop settles (preset_threshold), so only the
        # threshold loop has to settle.
        # Without the ramps held the oscillator has no operating point, and C_S would
        # float wherever the solver leaves it. Both phase latches and the taken latch
        # start low, in the state that these ramps and the threshold hold: left free,
        # the latches with the comparators form a loop with no stable point, and at
        # ff_hot the solver then gave up every stepping method and fell back to ten
        # microseconds of pseudo-transient, which cost four times the run itself.
        # Each latch is held at its output and at its storage nodes (the kit cell's
        # own node names): held at the output alone, a latch whose storage had settled
        # high flipped at the first step and opened a false first window.
        # The replica's input rp, which phase A leaves floating, starts at the threshold
        # too: left to the solver it sat at 0.72 V, and the first chopper swap shared it
        # onto C_L, a 17 mV step of the threshold that the loop took five periods to
        # take back (a 6 ns error of the first period at tt, 1 ns with rp held).
        append text "ven en_src 0 [pwl $supplies $lengths 300e-9]\n"
        append text [preset_ic [lindex $supplies 0] [preset_threshold]]
        append text ".nodeset v(xdut.pg)=$oscsim::preset_pg\n"
    } else {
        append text "ven en_src 0 [pwl $supplies $lengths 300e-9 20e-9]\n"
    }
    for {set bit 0} {$bit < 7} {incr bit} {
        set levels {}
        foreach code $codes vdd $supplies {
            lappend levels [expr {($code >> $bit) & 1 ? $vdd : 0}]
        }
        append text "vtrim$bit trim${bit}_src 0 [pwl $levels $lengths 1e-9]\n"
        append text "rtrim$bit trim${bit}_src trim$bit 1k\n"
    }
    if {[lsearch -exact -not $halves 0] >= 0} {
        # bias copy: a copy of the comparators' bias diode, switched onto ibc by a kit device
        append text "vhalf half_src 0 [pwl $halves $lengths 1e-9]\n"
        append text "rhalf half_src half_gate 1k\n"
        append text "xhalf_switch ibc half_gate half_diode vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58\n"
        append text "xhalf_diode half_diode half_diode vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0\n"
    }
    # KLU: ngspice here defaults to Sparse 1.3, which took 40 % more time on this deck
    append text ".option klu\n"
    append text ".tran [dict get $options -step] [format %.6g $tstop]\n"
    append text ".control\nset num_threads=1\n"
    append text "save [join [concat [dict get $options -save] [dict get $options -keep]]]\n"
    append text "run\nset wr_singlescale\nset wr_vecnames\n"
    append text "wrdata $table [join [dict get $options -save]]\n"
    append text "[dict get $options -control]\n"
    append text ".endc\n.end\n"
    simulate $name $deck $log $text
    if {![file exists $table]} {
        error "oscsim: $name wrote no table; see $log"
    }
    return $table
}

# segment end times in s
proc oscsim::segment_ends {segments} {
    set ends {}
    set t 0.0
    foreach segment $segments {
        set t [expr {$t + [lindex $segment 0] * 1e-6}]
        lappend ends $t
    }
    return $ends
}

# clock figures over the last count periods, which must have settled
proc oscsim::clock_figures {table vdd {until {}}} {
    variable count
    variable settle_pct
    set data [measure::read_table $table]
    set times [measure::column $data time]
    set clk [measure::column $data v(clk)]
    set rises [measure::crossings $times $clk [expr {$vdd / 2.0}] rise]
    set falls [measure::crossings $times $clk [expr {$vdd / 2.0}] fall]
    if {$until ne {}} {
        set rises [lmap t $rises {expr {$t <= $until ? $t : [continue]}}]
    }
    set end [expr {$until ne {} ? $until : [lindex $times end]}]
    set result [dict create \
        f_mhz [measure::settled_frequency_mhz $rises $count $settle_pct $end] \
        duty_pct [measure::duty_pct $rises $falls $count]]
    if {[dict exists $data i(vdd)]} {
        set current {}
        foreach i [measure::column $data i(vdd)] {
            lappend current [expr {-1e6 * $i}]
        }
        dict set result idd_ua [measure::average $times $current [lindex $rises end-$count] [lindex $rises end]]
    }
    return $result
}

# the string's tap nodes, saved for tap_meas
proc oscsim::tap_vectors {} {
    set vectors {}
    for {set code 0} {$code < 128} {incr code} {
        lappend vectors v([tap_node $code])
    }
    return $vectors
}

# string tap voltages at the end of a run, from meas lines in its log
proc oscsim::tap_meas {at} {
    set lines {}
    for {set code 0} {$code < 128} {incr code} {
        lappend lines "meas tran tap$code find v([tap_node $code]) at=$at"
    }
    return [join $lines "\n"]
}

proc oscsim::read_taps {log} {
    set f [open $log r]
    set text [read $f]
    close $f
    set taps {}
    for {set code 0} {$code < 128} {incr code} {
        if {![regexp -line "^tap$code\\s+=\\s+(\\S+)" $text -> value]} {
            error "oscsim: no tap $code voltage in $log"
        }
        lappend taps $value
    }
    return $taps
}

# frequency at every code from one run: I_REF goes as 1/R below the tap
proc oscsim::code_table {f64 taps} {
    set table {}
    set ref [lindex $taps 64]
    foreach v $taps {
        if {$v <= 0} {
            error "oscsim: a tap at $v V"
        }
        lappend table [expr {$f64 * $ref / $v}]
    }
    return $table
}

proc oscsim::log_of {table} {
    return [file rootname $table].log
}

# the string node that code selects
proc oscsim::tap_node {code} {
    if {$code == 0} {
        return xdut.xv2i.top
    }
    return xdut.xv2i.xstr.t$code
}

# the code that brings this part to 4.00 MHz, from a run at code 64
proc oscsim::trimmed_code {table64 {target 4.0} {until {}}} {
    set f64 [dict get [clock_figures $table64 [env SIGNOFF_VDD] $until] f_mhz]
    set codes [code_table $f64 [read_taps [log_of $table64]]]
    return [measure::nearest $codes $target]
}

# the code in use: the one that brings this part to 4.00 MHz, from a short enabled run at
# code 64. One step is 0.39 %, so the last two periods are taken without the settle check.
proc oscsim::code_in_use {{target 4.0}} {
    variable code_us
    set vdd [env SIGNOFF_VDD]
    set table [run code64 -segments [list [list $code_us 64 $vdd 0]] -keep [tap_vectors] \
        -control [tap_meas [expr {($code_us - 0.05) * 1e-6}]]]
    set data [measure::read_table $table]
    set rises [measure::crossings [measure::column $data time] [measure::column $data v(clk)] \
        [expr {$vdd / 2.0}] rise]
    set f64 [measure::frequency_mhz $rises 2 [lindex [measure::column $data time] end]]
    set code [measure::nearest [code_table $f64 [read_taps [log_of $table]]] $target]
    puts "oscsim: code in use $code ($f64 MHz at code 64)"
    return $code
}

# benches take their lengths from the corner they run at; outside signoff the defaults stand
if {[info exists ::env(SIGNOFF_PROCESS)]} {
    oscsim::lengths
}
