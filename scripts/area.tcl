#!/usr/bin/env tclsh
# Area of mikosc: the drawn cells' bounding boxes from Magic, and an estimate of the whole
# core from the schematic netlists (device footprints times a layout overhead)

source [file join [file dirname [file normalize [info script]]] netcmp.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval area {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable lef [file join $pdk sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]

    # Footprint of one device as the kit's Magic generator draws it without a guard ring
    # (bounding boxes of the generated cells in build/layout, in um):
    # MOS: along the channel nf*L plus nf+1 diffusions of 0.29 (the kit's own ad and as
    # use 0.29), plus 0.36 of n-well enclosure for a PMOS; across it one finger's width
    # W/nf (W is the total width in the kit's models) plus the poly end caps, 0.57 for an
    # NMOS and 0.81 for a PMOS in its n-well. Exact on the fifteen devices that make layout
    # generates without a guard ring, nf 1 to 16.
    variable mos_along {n 0.0 p 0.36}
    variable mos_across {n 0.57 p 0.81}
    variable diffusion 0.29
    # res_high_po: segments at a pitch of W + 0.456, each with two heads of 2.08 (the
    # 0.35 um R1 of comp, 20 segments of 8 um: 16.12 um x 12.16 um); a resistor longer
    # than 10 um is folded into equal segments of at most 10 um (R1 is folded into 8 um)
    variable res_pitch 0.456
    variable res_heads 4.16
    variable res_segment 10.0
    # cap_mim_m3_1: the plate plus 1.86 um across (bottom plate and its contacts) and
    # 0.40 um along (17.5 um x 17.5 um: 19.36 um x 17.90 um)
    variable mim_across 1.86
    variable mim_along 0.40

    # Layout overhead on the footprints. Transistors and resistors: taps, wells, matching
    # dummies, rails and wiring between the devices, 3.0, which is what the drawn comp
    # takes (a dense cell with dummies around its matched rows: 1018 um2 against 344 um2
    # of footprints); the long devices of the mirror and the converter should need less.
    # MIM units: 1.5 um between units in both directions, as the drawn rcc spaces its row
    # of six (a pitch of 20.86 um for 19.36 um wide units), 1.17. Nothing is assumed to
    # sit under a MIM capacitor.
    variable overhead_dev 3.0
    variable overhead_mim 1.17
}


# the number in a value field; anything else is a garbled line
proc area::number {value line} {
    if {![string is double -strict $value]} {
        error "area: '$value' is not a number in '$line'"
    }
    return [expr {double($value)}]
}

# Subcircuits of SPICE files: name -> {ports body}, lines as netcmp::lines gives them
# (joined, lower case, comments dropped). A subcircuit defined twice must be the same.
proc area::read_subckts {files} {
    set subckts [dict create]
    foreach file $files {
        if {![file readable $file]} {
            error "area: cannot read $file"
        }
        set name {}
        foreach line [netcmp::lines $file] {
            if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $line -> found ports]} {
                if {$name ne {}} {
                    error "area: subcircuit $name in $file has no .ends"
                }
                set name $found
                set body {}
                continue
            }
            if {[string match .ends* $line]} {
                if {$name eq {}} {
                    error "area: .ends without .subckt in $file"
                }
                if {[dict exists $subckts $name] && [lindex [dict get $subckts $name] 1] ne $body} {
                    error "area: subcircuit $name is defined twice, differently"
                }
                dict set subckts $name [list $ports $body]
                set name {}
                continue
            }
            if {$name ne {}} {
                lappend body $line
            }
        }
        if {$name ne {}} {
            error "area: subcircuit $name in $file has no .ends"
        }
    }
    return $subckts
}

# fields of an instance line; a quoted expression (ad='...') is one field
proc area::fields {line} {
    if {[regexp -all {'} $line] % 2} {
        error "area: unbalanced quote in '$line'"
    }
    return [regexp -all -inline {[^\s=']+='[^']*'|\S+} $line]
}

# the model of an instance line (the last field before its parameters) and its
# parameters as a dict
proc area::instance {line} {
    set model {}
    set params [dict create]
    foreach field [lrange [fields $line] 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $field -> key value]} {
            if {$model eq {}} {
                error "area: a parameter before the model in '$line'"
            }
            dict set params $key $value
        } else {
            if {[dict size $params] > 0} {
                error "area: '$field' after the parameters in '$line'"
            }
            set model $field
        }
    }
    if {$model eq {}} {
        error "area: no model in '$line'"
    }
    return [list $model $params]
}

# a parameter that must be a number, with its default
proc area::param {params key default line} {
    if {![dict exists $params $key]} {
        if {$default eq {}} {
            error "area: no $key in '$line'"
        }
        return $default
    }
    return [number [dict get $params $key] $line]
}

# Count of a kit device: ngspice multiplies by m; the kit's models read mult only for
# mismatch and ignore MF, so a line where they differ from m is refused
proc area::count {params line} {
    set m [param $params m 1 $line]
    foreach key {mult mf} {
        if {[dict exists $params $key] && [param $params $key 1 $line] != $m} {
            error "area: $key differs from m in '$line'"
        }
    }
    if {$m < 1 || $m != round($m)} {
        error "area: m = $m in '$line'"
    }
    return $m
}

# One kit device line: {kind body footprint}, areas in um2 for all its copies. body is
# W*L (the gate, the resistor body, the capacitor plate); footprint as the kit's
# generator draws it.
proc area::device {line} {
    variable mos_along
    variable mos_across
    variable diffusion
    variable res_pitch
    variable res_heads
    variable res_segment
    variable mim_across
    variable mim_along
    lassign [instance $line] model params
    set n [count $params $line]
    switch -regexp -matchvar type -- $model {
        {^sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?$} {
            set side [lindex $type 1]
            set w [param $params w {} $line]
            set l [param $params l {} $line]
            set nf [param $params nf 1 $line]
            if {$w <= 0 || $l <= 0 || $nf < 1 || $nf != round($nf)} {
                error "area: a device of no size in '$line'"
            }
            set along [expr {$nf * $l + ($nf + 1) * $diffusion + [dict get $mos_along $side]}]
            set across [expr {$w / $nf + [dict get $mos_across $side]}]
            return [list mos [expr {$n * $w * $l}] [expr {$n * $along * $across}]]
        }
        {^sky130_fd_pr__res_high_po(_[0-9p]+)?$} {
            set w [param $params w {} $line]
            set l [param $params l {} $line]
            if {$w <= 0 || $l <= 0} {
                error "area: a device of no size in '$line'"
            }
            set segments [expr {max(1, int(ceil($l / $res_segment - 1e-9)))}]
            return [list res [expr {$n * $w * $l}] \
                [expr {$n * ($w + $res_pitch) * ($l + $segments * $res_heads)}]]
        }
        {^sky130_fd_pr__cap_mim_m3_1$} {
            set w [param $params w {} $line]
            set l [param $params l {} $line]
            if {$w <= 0 || $l <= 0} {
                error "area: a device of no size in '$line'"
            }
            return [list mim [expr {$n * $w * $l}] \
                [expr {$n * ($w + $mim_across) * ($l + $mim_along)}]]
        }
    }
    error "area: no area for device '$model' in '$line'"
}

# Cell areas of a LEF: macro -> um2
proc area::lef_sizes {path} {
    set sizes [dict create]
    set macro {}
    foreach line [split [measure::read_text $path] \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} {
            continue
        }
        if {$macro ne {} && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> w h]} {
            dict set sizes $macro [expr {[number $w $line] * [number $h $line]}]
            set macro {}
        }
    }
    if {[dict size $sizes] == 0} {
        error "area: no cell sizes in $path"
    }
    return $sizes
}

# Sums over one subcircuit and all that it instantiates: a dict of body and footprint
# per kind (mos, res, mim) and kit logic cells (cell), in um2, with device counts.
# Wire estimates (C lines) have no area; any other line that is not an instance fails.
proc area::sums {subckts top cells {multiplier 1} {depth 0}} {
    set sums [dict create]
    foreach key {mos res mim cell} {
        dict set sums $key [dict create count 0 body 0.0 footprint 0.0]
    }
    if {$depth > 20} {
        error "area: subcircuits nested deeper than 20 below $top"
    }
    if {![dict exists $subckts $top]} {
        error "area: no subcircuit $top"
    }
    set lines [lindex [dict get $subckts $top] 1]
    if {$lines eq {}} {
        error "area: subcircuit $top is empty"
    }
    foreach line $lines {
        switch -regexp -- $line {
            {^c\S*\s} {
                continue
            }
            {^x\S*\s} {
                lassign [instance $line] model params
                set n [expr {$multiplier * [count $params $line]}]
                if {[string match sky130_fd_sc_hd__* $model]} {
                    if {![dict exists $cells $model]} {
                        error "area: the kit has no cell $model ('$line')"
                    }
                    set a [expr {$n * [dict get $cells $model]}]
                    set sums [tally $sums cell $n $a $a]
                } elseif {[string match sky130_fd_pr__* $model]} {
                    lassign [device $line] kind b f
                    set sums [tally $sums $kind $n [expr {$multiplier * $b}] [expr {$multiplier * $f}]]
                } elseif {[dict exists $subckts $model]} {
                    set sums [add $sums [sums $subckts $model $cells $n [expr {$depth + 1}]]]
                } else {
                    error "area: no subcircuit or kit device '$model' ('$line')"
                }
            }
            default {
                error "area: cannot read '$line'"
            }
        }
    }
    return $sums
}

# sums with one more entry of a kind: its count, body and footprint
proc area::tally {sums kind count body footprint} {
    return [add $sums [dict create $kind [dict create count [expr {int(round($count))}] body $body footprint $footprint]]]
}

proc area::add {a b} {
    dict for {kind values} $b {
        dict for {key value} $values {
            dict set a $kind $key [expr {[dict get $a $kind $key] + $value}]
        }
    }
    return $a
}

# estimated layout area of sums, um2: device footprints and MIM units times their
# overheads, kit cells over the placement utilization (a fraction)
proc area::estimate {sums utilization} {
    variable overhead_dev
    variable overhead_mim
    if {![string is double -strict $utilization] || $utilization <= 0 || $utilization > 1} {
        error "area: utilization '$utilization' is not a fraction"
    }
    set dev [expr {[dict get $sums mos footprint] + [dict get $sums res footprint]}]
    return [expr {$overhead_dev * $dev + $overhead_mim * [dict get $sums mim footprint]
        + [dict get $sums cell body] / $utilization}]
}

# the placement utilization of the logic that the stock flow uses, from its config.mk
proc area::flow_utilization {config} {
    if {![regexp -line {^\s*export\s+CORE_UTILIZATION\s*=\s*(\S+)\s*$} [measure::read_text $config] -> percent]} {
        error "area: no CORE_UTILIZATION in $config"
    }
    return [expr {[number $percent $config] / 100.0}]
}

# Bounding boxes from Magic's answer: lines "bbox CELL x1 y1 x2 y2" in internal units
# (0.005 um at magscale 1 2); CELL -> {width_um height_um}. A missing cell fails.
proc area::parse_bboxes {text names} {
    set boxes [dict create]
    foreach line [split $text \n] {
        if {[regexp {^bbox\s+(\S+)\s+(.*)$} $line -> name values]} {
            if {[llength $values] != 4 || ![string is list $values]} {
                error "area: cannot read '$line'"
            }
            foreach v $values {
                if {![string is integer -strict $v]} {
                    error "area: cannot read '$line'"
                }
            }
            lassign $values x1 y1 x2 y2
            if {$x2 <= $x1 || $y2 <= $y1} {
                error "area: empty box in '$line'"
            }
            dict set boxes $name [list [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
        }
    }
    foreach name $names {
        if {![dict exists $boxes $name]} {
            error "area: Magic gave no box for $name"
        }
    }
    return $boxes
}

# Bounding boxes of drawn cells (all their layers) from Magic, in the folder that holds
# their .mag files; work is a folder for Magic's script and log
proc area::drawn {names dir work} {
    variable pdk
    foreach name $names {
        if {![file readable [file join $dir $name.mag]]} {
            error "area: no layout [file join $dir $name.mag] (make layout)"
        }
    }
    file mkdir $work
    set script [file join $work bbox.tcl]
    set f [open $script w]
    puts $f "cd [file normalize $dir]"
    foreach name $names {
        puts $f "load $name -silent\nselect top cell\nputs \"bbox $name \[box values\]\""
    }
    puts $f "quit -noprompt"
    close $f
    set log [file join $work magic.log]
    set rc [file join $pdk sky130A libs.tech magic sky130A.magicrc]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null > $log 2>@1} message]} {
        error "area: Magic failed ($message); see $log"
    }
    return [parse_bboxes [measure::read_text $log] $names]
}

# Estimates of the core's blocks: the instances of the top level, each with its sums
proc area::blocks {subckts top cells} {
    set blocks [dict create]
    foreach line [lindex [dict get $subckts $top] 1] {
        if {[string match x* $line]} {
            lassign [instance $line] model params
            if {![dict exists $subckts $model]} {
                error "area: $top instantiates $model, which no netlist defines"
            }
            dict set blocks [lindex [fields $line] 0] [list $model [sums $subckts $model $cells]]
        }
    }
    if {[dict size $blocks] == 0} {
        error "area: $top has no blocks"
    }
    return $blocks
}

# a line to the terminal and the log
proc area::say {log text} {
    puts $text
    puts $log $text
}

proc area::main {} {
    variable root
    variable lef
    variable overhead_dev
    variable overhead_mim
    set work [file join $root build area]
    file mkdir $work
    set log [open [file join $work area.log] w]

    # drawn: comp and rcc as made by make layout
    set boxes [drawn {comp rcc} [file join $root build layout] $work]
    say $log "area: drawn cells, bounding boxes of all layers (Magic, build/layout)"
    dict for {name box} $boxes {
        lassign $box w h
        say $log [format "drawn_%s_width_um = %.2f" $name $w]
        say $log [format "drawn_%s_height_um = %.2f" $name $h]
        say $log [format "drawn_%s_um2 = %.0f" $name [expr {$w * $h}]]
    }

    # estimated: the top level and the leaf netlists, flattened block by block
    set files [list [file join $root spice mikosc.spice]]
    foreach leaf {v2i mirror integ rcc mikosc_timer mikosc_logic} {
        lappend files [file join $root build spice $leaf.spice]
    }
    set subckts [read_subckts $files]
    set cells [lef_sizes $lef]
    set utilization [flow_utilization [file join $root flow config.mk]]
    say $log [format "area: estimate from the schematic netlists: device footprints as the kit's\
generator draws them, times %.2f for MOS and resistors and %.2f for MIM units; kit cells\
over the flow's %.0f %% utilization" $overhead_dev $overhead_mim [expr {100 * $utilization}]]
    set total 0.0
    set total_drawn 0.0
    set mim_plates 0.0
    dict for {instance entry} [blocks $subckts mikosc $cells] {
        lassign $entry model sums
        set est [estimate $sums $utilization]
        set total [expr {$total + $est}]
        set mim_plates [expr {$mim_plates + [dict get $sums mim body]}]
        set name [string range $instance 1 end]
        say $log [format "area: %-8s %-13s %4d MOS %7.0f um2 gate, %3d res %6.0f um2, %2d MIM %6.0f um2, %2d cells %4.0f um2" \
            $name $model [dict get $sums mos count] [dict get $sums mos body] \
            [dict get $sums res count] [dict get $sums res body] \
            [dict get $sums mim count] [dict get $sums mim body] \
            [dict get $sums cell count] [dict get $sums cell body]]
        say $log [format "est_%s_um2 = %.0f" $name $est]
        if {$model eq "rcc"} {
            set rcc_est $est
            set total_drawn [expr {$total_drawn + [tcl::mathop::* {*}[dict get $boxes rcc]]}]
        } else {
            set total_drawn [expr {$total_drawn + $est}]
        }
    }
    say $log [format "est_mim_plates_um2 = %.0f" $mim_plates]
    say $log [format "est_core_um2 = %.0f" $total]
    say $log [format "est_core_mm2 = %.4f" [expr {$total * 1e-6}]]
    say $log [format "est_core_drawn_rcc_um2 = %.0f" $total_drawn]

    # the estimate against the two drawn cells
    set comp_est [estimate [sums $subckts comp $cells] $utilization]
    say $log [format "est_comp_um2 = %.0f" $comp_est]
    say $log [format "drawn_over_est_comp = %.2f" [expr {[tcl::mathop::* {*}[dict get $boxes comp]] / $comp_est}]]
    say $log [format "drawn_over_est_rcc = %.2f" [expr {[tcl::mathop::* {*}[dict get $boxes rcc]] / $rcc_est}]]
    close $log
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {area::main} message]} {
        puts stderr $message
        exit 1
    }
}
