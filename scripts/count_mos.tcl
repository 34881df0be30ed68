#!/usr/bin/env tclsh
# MOS count of a netlist of kit cells

source [file join [file dirname [file normalize [info script]]] netcmp.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval count_mos {
    variable kit_spice [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}


# MOS devices of each subcircuit in a SPICE text
proc count_mos::cell_counts {text} {
    set counts [dict create]
    set current ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current $name
            dict set counts $name 0
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set current ""
        } elseif {$current ne "" && [regexp -nocase {^[xm]\S*\s.*\ssky130_fd_pr__[np]fet_\S+} $line]} {
            dict incr counts $current
        }
    }
    return $counts
}

# instances of one subcircuit, counted by the MOS of each kit cell; returns
# {total N cells {cell instances ...}}
proc count_mos::count {netlist top {kit {}}} {
    variable kit_spice
    if {$kit eq {}} {
        set kit $kit_spice
    }
    set kit_counts [cell_counts [measure::read_text $kit]]
    if {[dict size $kit_counts] == 0} {
        error "count_mos: no cells in $kit"
    }
    if {![file readable $netlist]} {
        error "count_mos: cannot read $netlist"
    }

    # The body of the top subcircuit, continuations joined and comments dropped
    if {[catch {netcmp::subckt $netlist $top} body]} {
        error "count_mos: $body"
    }

    # Count each instance by its kit cell
    set total 0
    set cells [dict create]
    foreach line $body {
        switch -regexp -- [string index $line 0] {
            {x} {
                set cell [lindex $line end]
                if {[llength $line] < 3 || ![dict exists $kit_counts $cell]} {
                    error "count_mos: '$line' is not an instance of a kit cell"
                }
                incr total [dict get $kit_counts $cell]
                dict incr cells $cell
            }
            {[crl]} {}
            default {
                error "count_mos: cannot read '$line'"
            }
        }
    }
    if {[dict size $cells] == 0} {
        error "count_mos: subcircuit $top in $netlist has no instances"
    }
    return [dict create total $total cells $cells]
}

# Check a mapped netlist against a ceiling from the command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: count_mos.tcl NETLIST.spice TOP ?MAX?"
        exit 2
    }
    lassign $argv netlist top max
    if {[catch {count_mos::count $netlist $top} result]} {
        puts stderr $result
        exit 1
    }
    puts "count_mos: $top has [dict get $result total] MOS in [dict size [dict get $result cells]] kinds of cell"
    puts "mos_count = [dict get $result total]"
    if {$max ne {} && [dict get $result total] > $max} {
        puts stderr "count_mos: $top has more than $max MOS"
        exit 1
    }
}
