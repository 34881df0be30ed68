# count_mos.tcl tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts count_mos.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

proc case {name} {
    return [file join [file dirname [file normalize [info script]]] cases $name]
}

test count-small {two inv_1, a clkdlybuf4s50_1 and an xor2_1 are 22 MOS} -body {
    dict get [count_mos::count [case logic_small.spice] small] total
} -result 22

test count-cells {each kind of cell is counted once per instance} -body {
    set cells [dict get [count_mos::count [case logic_small.spice] small] cells]
    list [dict get $cells sky130_fd_sc_hd__inv_1] [dict get $cells sky130_fd_sc_hd__xor2_1]
} -result {2 1}

test count-appended {cell definitions after the subcircuit are not instances} -body {
    set counts [count_mos::cell_counts [measure::read_text [case logic_small.spice]]]
    list [dict get $counts sky130_fd_sc_hd__inv_1] [dict get [count_mos::count [case logic_small.spice] small] total]
} -result {2 22}

test count-garbled {an unknown cell or a cut-off subcircuit fails} -body {
    count_mos::count [case logic_garbled.spice] small
} -returnCodes error -match glob -result {count_mos:*}

test count-missing {a missing netlist fails} -body {
    count_mos::count [case no_such_netlist.spice] small
} -returnCodes error -match glob -result {*cannot read*}

test count-top {a subcircuit that is not there fails} -body {
    count_mos::count [case logic_small.spice] mikosc_logic
} -returnCodes error -match glob -result {*no subcircuit mikosc_logic*}

# The mapped sequencing logic stays under 350 transistors
test count-logic {the mapped logic has at most 349 MOS} -body {
    set total [dict get [count_mos::count $root/build/spice/mikosc_logic.spice mikosc_logic] total]
    puts "count_mos: mikosc_logic has $total MOS"
    expr {$total <= 349}
} -result 1

cleanupTests
