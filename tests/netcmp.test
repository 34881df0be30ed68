# netcmp.tcl tests

package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
source [file join $root scripts netcmp.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

test same {a bench that rebuilds the block with its own node name has no difference} -body {
    netcmp::differences [netcmp::subckt [case netcmp_block.spice] blk] \
        [netcmp::bench [case netcmp_bench_same.sp] xi1 c1 {mid n1}]
} -result {}

test changed {a changed instance shows as one line missing and one extra} -body {
    netcmp::differences [netcmp::subckt [case netcmp_block.spice] blk] \
        [netcmp::bench [case netcmp_bench_changed.sp] xi1 c1 {mid n1}]
} -result {{< xi2 vdd vss n1 y inv} {> xi2 vdd vss a y inv}}

test no-map {without the node map every line that uses the renamed node differs} -body {
    llength [netcmp::differences [netcmp::subckt [case netcmp_block.spice] blk] \
        [netcmp::bench [case netcmp_bench_same.sp] xi1 c1 {}]]
} -result 6

test missing-file {a missing netlist fails} -body {
    netcmp::subckt [case no_such.spice] blk
} -returnCodes error -match glob -result {*missing*}

test missing-subckt {a subcircuit that is not in the netlist fails} -body {
    netcmp::subckt [case netcmp_block.spice] nokit_block
} -returnCodes error -match glob -result {*no subcircuit nokit_block*}

test cut-off {a subcircuit without its .ends fails} -body {
    netcmp::subckt [case logic_garbled.spice] small
} -returnCodes error -match glob -result {*small*has no .ends*}

test missing-range {a bench without the named instances fails} -body {
    netcmp::bench [case netcmp_bench_same.sp] xi1 c9 {}
} -returnCodes error -match glob -result {*no lines from xi1 to c9*}

# The converter's loop bench rebuilds v2i by hand to open its loop: it must match the
# netlist that xschem writes from xschem/v2i.sch (make netlist)
test v2i-loop-bench {v2i_loop rebuilds v2i exactly, with vst and vsa for vs} -body {
    netcmp::differences [netcmp::subckt [file join $root build spice v2i.spice] v2i] \
        [netcmp::bench [file join $root benches v2i_loop.sp] xie c4 {vst vs vsa vs}]
} -result {}

cleanupTests
