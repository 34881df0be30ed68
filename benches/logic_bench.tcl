#!/usr/bin/env tclsh
# mikosc_logic bench in Icarus, on the RTL and on the synthesised netlist, driven by the
# analog core of the timed model (model/mikosc_core.sv)

set root [file normalize [file join [file dirname [info script]] ..]]
set cells $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set netlist [expr {[info exists env(LOGIC_NETLIST)] ? $env(LOGIC_NETLIST) : "$root/build/logic/mikosc_logic.v"}]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "$root/build/logic/bench"}]
set seed [expr {[llength $argv] > 0 ? [lindex $argv 0] : 1}]
file mkdir $work

proc run {what args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        puts $output
        puts stderr "logic_bench: $what failed"
        exit 1
    }
    return $output
}

set failures 0
set unknowns 0
foreach {view source} [list rtl $root/rtl/mikosc_logic.sv netlist $netlist] {
    foreach file [list $source $root/model/mikosc_core.sv] {
        if {![file exists $file]} {
            puts stderr "logic_bench: $file is missing"
            exit 1
        }
    }

    # Build the bench around this view with the kit's cell models
    puts "logic_bench: building on the $view"
    set image $work/tb_$view.vvp
    run "iverilog on the $view" iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 \
        -s tb_mikosc_logic -o $image \
        $root/tests/logic/timer_model.v $root/tests/logic/delay_cells.v $cells/primitives.v $cells/sky130_fd_sc_hd.v \
        $source $root/model/mikosc_core.sv $root/tests/logic/tb_mikosc_logic.sv

    # Run it and read its counts
    puts "logic_bench: running on the $view, seed $seed"
    set output [run "vvp on the $view" vvp -n $image +seed=$seed]
    set found 0
    foreach line [split $output \n] {
        if {[regexp {^(failures|unknowns) = (\d+)$} $line -> name value]} {
            incr $name $value
            incr found
            puts "logic_bench: $view $name $value"
        } elseif {[regexp {^(FAIL|UNKNOWN|tb_mikosc_logic)} $line]} {
            puts "logic_bench: $view: $line"
        }
    }
    if {$found != 2} {
        puts $output
        puts stderr "logic_bench: the $view bench printed no counts"
        exit 1
    }
}

puts "failures = $failures"
puts "unknowns = $unknowns"
