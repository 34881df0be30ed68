#!/usr/bin/env tclsh
# v2i string lengths

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval v2i_string {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable schematic [file join $root xschem v2i_str.sch]

    # res_high_po at typical as the kit's model builds it (body plus one head), in Ohm
    # and um; widths above 0.69 um only
    variable sheet 325.0
    variable head_sheet 345.8312
    variable grid 0.005

    # segment and bottom widths of the string as drawn
    variable segment_w 1.41
    variable bottom_w 1.0
    variable bottoms 12
    variable segments 127
}

# effective width and head resistance of a res_high_po device of width w
proc v2i_string::weff {w} {
    if {$w < 0.69} {
        error "v2i_string: no model here for w $w"
    }
    return [expr {$w - 0.001}]
}

proc v2i_string::head {w} {
    variable head_sheet
    return [expr {$head_sheet / ([weff $w] + 0.1558)}]
}

# one res_high_po device of width w and length l at typical
proc v2i_string::ohms {w l} {
    variable sheet
    if {$l <= 0} {
        error "v2i_string: no model here for w $w l $l"
    }
    return [expr {$sheet * ($l + 0.247) / [weff $w] + [head $w]}]
}

# the length that gives this resistance, unrounded
proc v2i_string::length {w ohms} {
    variable sheet
    set l [expr {($ohms - [head $w]) * [weff $w] / $sheet - 0.247}]
    if {$l < 1.0} {
        error "v2i_string: [format %.1f $ohms] Ohm needs L [format %.3f $l] um, under 1 um"
    }
    return $l
}

proc v2i_string::snap {l} {
    variable grid
    return [expr {$grid * round($l / $grid)}]
}

# lengths for a geometric string: code 0 sees about top_ohms below its tap, and each code
# up removes step_pct of the resistance below the tap; each segment is rounded against the
# running total, so rounding never adds up along the string
proc v2i_string::design {top_ohms step_pct} {
    variable segment_w
    variable bottom_w
    variable bottoms
    variable segments
    set ratio [expr {1.0 + $step_pct / 100.0}]
    set low [expr {$top_ohms / pow($ratio, $segments)}]
    set bottom [snap [length $bottom_w [expr {$low / $bottoms}]]]
    set low [expr {$bottoms * [ohms $bottom_w $bottom]}]
    set below $low

    # from the bottom up: tap k sits ratio^(segments - k) times the rounded bottom above vss
    set lengths {}
    for {set code $segments} {$code >= 1} {incr code -1} {
        set target [expr {$low * pow($ratio, $segments - $code + 1)}]
        set l [snap [length $segment_w [expr {$target - $below}]]]
        set below [expr {$below + [ohms $segment_w $l]}]
        set lengths [linsert $lengths 0 $l]
    }
    return [list $lengths $bottom]
}

# resistance below each tap, code 0 to 127, of the lengths design returns
proc v2i_string::taps {lengths bottom} {
    variable segment_w
    variable bottom_w
    variable bottoms
    set below [expr {$bottoms * [ohms $bottom_w $bottom]}]
    set taps [list $below]
    foreach l [lreverse $lengths] {
        set below [expr {$below + [ohms $segment_w $l]}]
        lappend taps $below
    }
    return [lreverse $taps]
}

# the lengths in the schematic: R1 to R127 and the bottom units RB1 to RBn
proc v2i_string::load {path} {
    variable segments
    variable bottoms
    set text [measure::read_text $path]
    set lengths {}
    for {set i 1} {$i <= $segments} {incr i} {
        if {![regexp [format {\{name=R%d W=(\S+) L=(\S+) model=res_high_po} $i] $text -> w l]} {
            error "v2i_string: no segment R$i in $path"
        }
        lappend lengths $l
    }
    set bottom {}
    for {set i 1} {$i <= $bottoms} {incr i} {
        if {![regexp [format {\{name=RB%d W=(\S+) L=(\S+) model=res_high_po} $i] $text -> w l]} {
            error "v2i_string: no bottom unit RB$i in $path"
        }
        if {$bottom ne {} && $l != $bottom} {
            error "v2i_string: bottom units of unequal length in $path"
        }
        set bottom $l
    }
    return [list $lengths $bottom]
}

# write the lengths into the schematic and its note
proc v2i_string::store {path lengths bottom step_pct} {
    variable segments
    variable bottoms
    variable bottom_w
    set text [measure::read_text $path]
    set i 1
    foreach l $lengths {
        if {![regsub [format {(\{name=R%d W=\S+ L=)\S+( model=res_high_po)} $i] $text "\\1[format %g $l]\\2" text]} {
            error "v2i_string: no segment R$i in $path"
        }
        incr i
    }
    for {set i 1} {$i <= $bottoms} {incr i} {
        if {![regsub [format {(\{name=RB%d W=\S+ L=)\S+( model=res_high_po)} $i] $text "\\1[format %g $bottom]\\2" text]} {
            error "v2i_string: no bottom unit RB$i in $path"
        }
    }
    set note "string: geometric segments, step [format %.4f $step_pct] % a code, lengths written by scripts/v2i_string.tcl"
    if {![regsub {T \{string: [^\}]*\}} $text "T \{$note\}" text]} {
        error "v2i_string: no string note in $path"
    }
    set area [expr {round($bottoms * $bottom * $bottom_w)}]
    set note "bottom: $bottoms x [format %g $bottom] um at W = [format %g $bottom_w] um, $area um2 of body"
    if {![regsub {T \{bottom: [^\}]*\}} $text "T \{$note\}" text]} {
        error "v2i_string: no bottom note in $path"
    }
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# one line of a string's resistance at codes 0, 64 and 127 and its span
proc v2i_string::summary {label lengths bottom} {
    set taps [taps $lengths $bottom]
    return [format "v2i_string: %s: %.2f kOhm at code 0, %.2f kOhm at code 64, %.2f kOhm at code 127, span %.4f" \
        $label [expr {[lindex $taps 0] / 1e3}] [expr {[lindex $taps 64] / 1e3}] \
        [expr {[lindex $taps 127] / 1e3}] [expr {[lindex $taps 0] / [lindex $taps 127]}]]
}

# Usage: tclsh scripts/v2i_string.tcl STEP_PCT TOP_KOHM  (writes xschem/v2i_str.sch)
#        tclsh scripts/v2i_string.tcl                    (prints the drawn string's figures)
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    puts [v2i_string::summary drawn {*}[v2i_string::load $v2i_string::schematic]]
    if {$argc == 2} {
        lassign $argv step top
        set design [v2i_string::design [expr {$top * 1e3}] $step]
        v2i_string::store $v2i_string::schematic {*}$design $step
        puts [v2i_string::summary wrote {*}$design]
    } elseif {$argc != 0} {
        puts stderr "usage: tclsh scripts/v2i_string.tcl ?STEP_PCT TOP_KOHM?"
        exit 2
    }
}
