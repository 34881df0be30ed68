#!/usr/bin/env tclsh
# mikosc_logic netlist to SPICE subcircuit

set usage "usage: logic_spice.tcl NETLIST.v OUT.spice"
if {[llength $argv] != 2} {
    puts stderr $usage
    exit 2
}
lassign $argv netlist_file out_file

set top mikosc_logic
set ports {vdd vss en s r ph phb rw1 rw1b rw2 rw2b up upb pre preb shr shrb chg1 chg1b
    dis1 dis1b rst1 rst1b chg2 chg2b dis2 dis2b rst2 rst2b clk line tap_shr tap_margin tap_end
    tap_blank tap_arm en_dly back_now back ph_fb_n phb_fb_n}
set kit_spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set supply_pins {VPWR vdd VPB vdd VGND vss VNB vss}

# Wire estimate per net: driver diffusion and local wire, plus each sink
set wire_base_ff 1.5
set wire_sink_ff 0.5

proc fail {message} {
    puts stderr "logic_spice: $message"
    exit 1
}

# Map a Verilog net name to a SPICE node name
proc node_name {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    switch -- $name {
        1'h0 - 1'b0 { return vss }
        1'h1 - 1'b1 { return vdd }
    }
    if {[regexp {^[0-9]+'[bhd]} $name]} {
        fail "constant $name is wider than one bit"
    }
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return [string tolower $name]
}

# Union of aliased nets, ports and rails win
proc find {net} {
    global parent
    while {[info exists parent($net)] && $parent($net) ne $net} {
        set net $parent($net)
    }
    return $net
}

proc join_nets {a b} {
    global parent fixed
    set a [find $a]
    set b [find $b]
    if {$a eq $b} return
    if {[info exists fixed($a)] && [info exists fixed($b)]} {
        fail "assign joins $a and $b, both ports or rails"
    }
    if {[info exists fixed($b)]} {
        set parent($a) $b
    } else {
        set parent($b) $a
    }
}

# Read the kit's cell subcircuits
puts "logic_spice: reading $kit_spice"
set handle [open $kit_spice r]
set kit_text [read $handle]
close $handle
array set cell_pins {}
array set cell_body {}
set current ""
foreach line [split $kit_text \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name pins]} {
        set current $name
        set cell_pins($name) $pins
        set cell_body($name) [list $line]
        continue
    }
    if {$current ne ""} {
        lappend cell_body($current) $line
        if {[regexp -nocase {^\.ends} $line]} {
            set current ""
        }
    }
}

# Read the netlist
puts "logic_spice: reading $netlist_file"
if {[catch {open $netlist_file r} handle]} {
    fail "cannot open $netlist_file"
}
set text [read $handle]
close $handle
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text

set start [string first "module $top" $text]
if {$start < 0} {
    fail "module $top not found"
}
set stop [string first "endmodule" $text $start]
set body [string range $text $start [expr {$stop - 1}]]

set statements {}
foreach piece [split $body ";"] {
    lappend statements [string trim [regsub -all {\s+} $piece " "]]
}

set header [lindex $statements 0]
if {![regexp {^module\s+\S+\s*\((.*)\)$} $header -> port_text]} {
    fail "cannot read the module header"
}
set netlist_ports {}
foreach port [split $port_text ,] {
    lappend netlist_ports [node_name $port]
}
set logic_ports [lrange $ports 2 end]
if {[lsort $netlist_ports] ne [lsort $logic_ports]} {
    fail "ports differ from the block's: $netlist_ports"
}

foreach net [concat $ports] {
    set fixed($net) 1
    set parent($net) $net
}

set instances {}
foreach statement [lrange $statements 1 end] {
    if {$statement eq ""} continue
    if {[regexp {^(input|output|inout|wire)\s} $statement]} continue
    if {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> lhs rhs]} {
        join_nets [node_name $lhs] [node_name $rhs]
        continue
    }
    if {[regexp {^(\S+)\s+(\\\S+\s|\S+)\s*\((.*)\)$} $statement -> cell inst conns]} {
        if {![info exists cell_pins($cell)]} {
            fail "cell $cell is not in the kit's SPICE"
        }
        set pin_map [dict create]
        foreach {-> pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $conns] {
            if {$net ne ""} {
                dict set pin_map $pin [node_name $net]
            }
        }
        lappend instances [list $cell [node_name $inst] $pin_map]
        continue
    }
    fail "cannot read: $statement"
}

# Connect each instance in the kit's pin order
set used_cells {}
set lines {}
set sinks [dict create]
set drivers [dict create]
foreach instance $instances {
    lassign $instance cell inst pin_map
    set nodes {}
    foreach pin $cell_pins($cell) {
        if {[dict exists $supply_pins $pin]} {
            lappend nodes [dict get $supply_pins $pin]
        } elseif {[dict exists $pin_map $pin]} {
            set node [find [dict get $pin_map $pin]]
            lappend nodes $node
            if {$pin in {X Y Q Q_N HI LO}} {
                dict lappend drivers $node $inst
            } else {
                dict incr sinks $node
            }
        } elseif {$pin in {X Y Q Q_N HI LO}} {
            lappend nodes "nc_${inst}_[string tolower $pin]"
        } else {
            fail "input $pin of $inst ($cell) is open"
        }
    }
    lappend lines "x$inst [join $nodes] $cell"
    if {$cell ni $used_cells} {
        lappend used_cells $cell
    }
}

foreach port [lrange $ports 2 end] {
    if {![dict exists $drivers $port] && ![dict exists $sinks $port]} {
        fail "port $port is not connected"
    }
}
dict for {node names} $drivers {
    if {[llength $names] > 1} {
        fail "net $node has several drivers: $names"
    }
}

# Write the subcircuit and the kit cells it uses
file mkdir [file dirname $out_file]
set handle [open $out_file w]
puts $handle "* mikosc_logic as sky130_fd_sc_hd cells, from [file tail $netlist_file]"
puts $handle ".subckt $top [join $ports]"
foreach line $lines {
    puts $handle $line
}
puts $handle "* wire estimates"
set index 0
foreach node [lsort [dict keys $drivers]] {
    set count [expr {[dict exists $sinks $node] ? [dict get $sinks $node] : 0}]
    set value [expr {$wire_base_ff + $wire_sink_ff * $count}]
    puts $handle "cw[incr index] $node vss [format %.2f $value]f"
}
puts $handle ".ends $top"
puts $handle ""
foreach cell [lsort $used_cells] {
    puts $handle [join $cell_body($cell) \n]
    puts $handle ""
}
close $handle
puts "logic_spice: wrote $out_file with [llength $instances] cells of [llength $used_cells] kinds"
