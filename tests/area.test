# area.tcl tests: device footprints, the block sums and estimate, cell sizes, Magic's boxes

package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts area.tcl]

proc case {name} {
    return [file join [file dirname [file normalize [info script]]] cases $name]
}

# Magic's script and log go to a folder of their own, removed at the end
set magic_work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] area_test_[pid]]

proc small {} {
    set subckts [area::read_subckts [list [case area_small.spice]]]
    return [area::sums $subckts small [area::lef_sizes [case area_cells.lef]]]
}

# NMOS W=2 L=1: (1 + 2*0.29) x (2 + 0.57), two of them
test device-nmos {an NMOS's gate and footprint count each copy} -body {
    lassign [area::device "xm1 d g s b sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 mult=2 m=2"] kind body fp
    list $kind [format %.4f $body] [format %.4f $fp]
} -result {mos 4.0000 8.1212}

# PMOS W=12 in two fingers of 6: (2*1 + 3*0.29 + 0.36) x (6 + 0.81); W is the total width
test device-pmos-fingers {a PMOS of two fingers is one finger's width across} -body {
    lassign [area::device "xm2 d g s b sky130_fd_pr__pfet_01v8_lvt l=1 w=12 nf=2 m=1"] kind body fp
    list $kind [format %.4f $body] [format %.4f $fp]
} -result {mos 12.0000 21.9963}

# NMOS W=8 in four fingers of 2: (4*1 + 5*0.29) x (2 + 0.57)
test device-nmos-fingers {four fingers of an NMOS share their diffusions} -body {
    lassign [area::device "xm1 d g s b sky130_fd_pr__nfet_01v8 l=1 w=8 nf=4 m=1"] kind body fp
    list [format %.4f $body] [format %.4f $fp]
} -result {8.0000 14.0065}

# 25 um in three segments: (0.35 + 0.456) x (25 + 3*4.16)
test device-res {a long resistor is folded into segments with their heads} -body {
    lassign [area::device "xr1 a b vss sky130_fd_pr__res_high_po w=0.35 l=25 mult=1 m=1"] kind body fp
    list $kind [format %.4f $body] [format %.4f $fp]
} -result {res 8.7500 30.2089}

test device-mim {a MIM unit's plate and its footprint} -body {
    lassign [area::device "xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1"] kind body fp
    list $kind [format %.4f $body] [format %.4f $fp]
} -result {mim 100.0000 123.3440}

test sums-small {the small block's devices, the sub-block twice, the kit cell, no wire load} -body {
    set s [small]
    list [dict get $s mos count] [format %.3f [dict get $s mos body]] \
        [format %.4f [dict get $s mos footprint]] [dict get $s res count] \
        [dict get $s mim count] [dict get $s cell count] [format %.4f [dict get $s cell body]]
} -result {5 16.126 31.5629 1 1 1 3.7536}

# 3.0 * (31.5629 + 30.2089) + 1.17 * 123.344 + 3.7536 / 0.5
test estimate-small {the estimate of the small block at 50 % utilization} -body {
    format %.2f [area::estimate [small] 0.5]
} -result 337.14

test estimate-utilization {a utilization that is not a fraction fails} -body {
    area::estimate [small] 30
} -returnCodes error -match glob -result {*not a fraction*}

test garbled-number {a width that is not a number fails} -body {
    area::sums [area::read_subckts [list [case area_garbled.spice]]] width_text {}
} -returnCodes error -match glob -result {*'abc' is not a number*}

test garbled-line {a line that is neither an instance nor a wire load fails} -body {
    area::sums [area::read_subckts [list [case area_garbled.spice]]] not_instance {}
} -returnCodes error -match glob -result {*cannot read 'v1 a b 1.8'*}

test garbled-mult {mult other than m fails} -body {
    area::sums [area::read_subckts [list [case area_garbled.spice]]] mult_differs {}
} -returnCodes error -match glob -result {*mult differs from m*}

test garbled-model {a kit device without an area rule fails} -body {
    area::sums [area::read_subckts [list [case area_garbled.spice]]] unknown_model {}
} -returnCodes error -match glob -result {*no area for device*}

test garbled-quote {an unbalanced quote fails} -body {
    area::sums [area::read_subckts [list [case area_garbled.spice]]] open_quote {}
} -returnCodes error -match glob -result {*unbalanced quote*}

test cut-off {a subcircuit without .ends fails} -body {
    area::read_subckts [list [case area_cut.spice]]
} -returnCodes error -match glob -result {*cut_off*no .ends*}

test missing-netlist {a missing netlist fails} -body {
    area::read_subckts [list [case no_such_netlist.spice]]
} -returnCodes error -match glob -result {*cannot read*}

test missing-subckt {a subcircuit that is not there fails} -body {
    area::sums [area::read_subckts [list [case area_small.spice]]] mikosc {}
} -returnCodes error -match glob -result {*no subcircuit mikosc*}

test missing-cell {a kit cell that the LEF does not size fails} -body {
    area::sums [area::read_subckts [list [case area_small.spice]]] small {}
} -returnCodes error -match glob -result {*no cell sky130_fd_sc_hd__inv_1*}

test lef-size {a LEF's SIZE gives the cell's area} -body {
    format %.4f [dict get [area::lef_sizes [case area_cells.lef]] sky130_fd_sc_hd__inv_1]
} -result 3.7536

test lef-missing {a missing LEF fails} -body {
    area::lef_sizes [case no_such.lef]
} -returnCodes error -match glob -result {*cannot read*}

test lef-empty {a file without sizes fails} -body {
    area::lef_sizes [case area_small.spice]
} -returnCodes error -match glob -result {*no cell sizes*}

test bbox-parse {Magic's box in internal units comes back in um} -body {
    area::parse_bboxes "Loading\nbbox comp 0 0 6046 6734\n" comp
} -result {comp {30.23 33.67}}

test bbox-missing {a cell that Magic gave no box for fails} -body {
    area::parse_bboxes "bbox comp 0 0 6046 6734\n" {comp rcc}
} -returnCodes error -match glob -result {*no box for rcc*}

test bbox-garbled {a box that is not four integers fails} -body {
    area::parse_bboxes "bbox comp 0 0 6046\n" comp
} -returnCodes error -match glob -result {*cannot read*}

test bbox-empty {a box of no area fails} -body {
    area::parse_bboxes "bbox comp 10 0 10 6734\n" comp
} -returnCodes error -match glob -result {*empty box*}

# two metal1 rectangles spanning 1200 x 2200 internal units
test drawn-magic {Magic's bounding box of a small cell} -body {
    area::drawn area_box [file dirname [case area_box.mag]] $magic_work
} -result {area_box {6.0 11.0}}

test drawn-missing {a layout that is not there fails} -body {
    area::drawn no_such_cell [file dirname [case area_box.mag]] $magic_work
} -returnCodes error -match glob -result {*no layout*}

test flow-utilization {the flow's utilization is a fraction} -body {
    area::flow_utilization [file join $area::root flow config.mk]
} -result 0.3

test flow-utilization-missing {a config without the utilization fails} -body {
    area::flow_utilization [case area_small.spice]
} -returnCodes error -match glob -result {*no CORE_UTILIZATION*}

file delete -force $magic_work
cleanupTests
