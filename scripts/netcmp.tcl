# Instance lines of a netlisted subcircuit against a bench that rebuilds it by hand

namespace eval netcmp {}

# SPICE lines of a file with continuations joined, comments and blanks dropped,
# lower case, one space between fields and no m=1 (xschem writes it, a bench need not)
proc netcmp::lines {file} {
    if {![file exists $file]} {
        error "netcmp: $file is missing"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [string tolower $line]]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$lines eq {}} {
                error "netcmp: $file starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return [lmap line $lines {
        join [lsearch -all -inline -not -exact [regexp -all -inline {\S+} $line] m=1]
    }]
}

# instance lines of subcircuit name in a netlist
proc netcmp::subckt {file name} {
    set body {}
    set inside 0
    foreach line [lines $file] {
        if {[regexp {^\.subckt\s+(\S+)} $line -> found]} {
            if {$inside} {
                break
            }
            set inside [expr {$found eq $name}]
            set seen($found) 1
            continue
        }
        if {[string match .ends* $line]} {
            if {$inside} {
                set closed 1
                break
            }
            continue
        }
        if {$inside} {
            lappend body $line
        }
    }
    if {![info exists seen($name)]} {
        error "netcmp: no subcircuit $name in $file"
    }
    if {![info exists closed]} {
        error "netcmp: subcircuit $name in $file has no .ends"
    }
    if {$body eq {}} {
        error "netcmp: subcircuit $name in $file is empty"
    }
    return $body
}

# lines of a bench from the instance named first to the one named last, with the
# bench's node names mapped back to the subcircuit's (map: bench name to subcircuit name)
proc netcmp::bench {file first last map} {
    set out {}
    set inside 0
    foreach line [lines $file] {
        set fields [split $line]
        set name [lindex $fields 0]
        if {$name eq $first} {
            set inside 1
        }
        if {$inside} {
            lappend out [join [lmap field $fields {
                expr {[dict exists $map $field] ? [dict get $map $field] : $field}
            }]]
        }
        if {$name eq $last} {
            if {!$inside} {
                error "netcmp: $last comes before $first in $file"
            }
            return $out
        }
    }
    error "netcmp: $file has no lines from $first to $last"
}

# lines that are in one list and not the other, each marked with < or >
proc netcmp::differences {expected found} {
    set missing [lmap line $expected {expr {$line in $found ? [continue] : "< $line"}}]
    set extra [lmap line $found {expr {$line in $expected ? [continue] : "> $line"}}]
    return [concat $missing $extra]
}
