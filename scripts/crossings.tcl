# mikosc block benches at the crossing corners

# One signoff sim a bench and corner, each in its own folder so three can run at once;
# signoff prints the figures and rows, and a run that fails to run fails the target.
# Usage: tclsh scripts/crossings.tcl ?-j N? ?BENCH ...?

set config crossings/mikosc.toml
set benches {v2i_start v2i_loop comp_delay rcc_loop timer_tran logic_tran}
set jobs 3
set logdir build/crossings

if {[llength $argv] >= 2 && [lindex $argv 0] eq "-j"} {
    set jobs [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {$jobs < 1 || $jobs > 3} {
    puts stderr "crossings: at most three simulations at a time (-j 1 to 3)"
    exit 2
}
if {[llength $argv]} {
    set benches $argv
}

# the crossing corners are those that the configuration itself adds
set f [open $config r]
set text [read $f]
close $f
set corners {}
foreach {- name} [regexp -all -inline -line {^\s*name\s*=\s*"(x_[A-Za-z0-9_]+)"} $text] {
    lappend corners $name
}
if {![llength $corners]} {
    puts stderr "crossings: $config adds no corner named x_*"
    exit 2
}

file mkdir $logdir
set queue {}
foreach bench $benches {
    foreach corner $corners {
        lappend queue [list $bench $corner]
    }
}
set total [llength $queue]
set running 0
set failed {}
set done 0

proc start {bench corner} {
    global config logdir running
    set log [open $logdir/$bench.$corner.log w]
    set cmd [list signoff sim $config $bench --corner $corner -j 1 \
        --out build/signoff/crossings.sim.$bench.$corner]
    # rcc_loop shifts the replica's input pair by its device name, which the flat
    # extraction of the drawn rcc does not keep: it runs on the schematic
    if {$bench eq "rcc_loop"} {
        lappend cmd --schematic
    }
    puts $log "# [join $cmd]"
    flush $log
    if {[catch {open "|$cmd 2>@1" r} pipe]} {
        puts $log $pipe
        close $log
        after idle [list collect "" "" $bench $corner [clock seconds]]
        incr running
        return
    }
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $pipe $log $bench $corner [clock seconds]]
    incr running
}

proc collect {pipe log bench corner t0} {
    global running failed done total logdir
    set status 0
    if {$pipe eq ""} {
        # signoff could not be started
        set status 127
    } else {
        puts -nonewline $log [read $pipe]
        if {![eof $pipe]} {
            return
        }
        fconfigure $pipe -blocking 1
    }
    if {$pipe ne "" && [catch {close $pipe} msg opts]} {
        set code [lindex [dict get $opts -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $opts -errorcode] 2]
        } else {
            puts $log $msg
            set status 1
        }
    }
    if {$log ne ""} {
        close $log
    }
    incr running -1
    incr done
    set secs [expr {[clock seconds] - $t0}]
    if {$status} {
        lappend failed "$bench.$corner (exit $status)"
        puts "\[$done/$total\] $bench at $corner failed to run (exit $status, $secs s)"
    } else {
        puts "\[$done/$total\] $bench at $corner ran ($secs s)"
    }
    set f [open $logdir/$bench.$corner.log r]
    foreach line [split [string trimright [read $f]] \n] {
        if {![string match "#*" $line]} {
            puts "    $line"
        }
    }
    close $f
    flush stdout
    fill
}

proc fill {} {
    global queue running jobs
    while {$running < $jobs && [llength $queue]} {
        set next [lindex $queue 0]
        set queue [lrange $queue 1 end]
        start {*}$next
    }
    if {!$running && ![llength $queue]} {
        set ::finished 1
    }
}

puts "crossings: [llength $benches] benches at [llength $corners] corners ([join $corners {, }]),\
    $jobs at a time, logs in $logdir"
fill
vwait finished

if {[llength $failed]} {
    puts "crossings: [llength $failed] of $total runs failed to run: [join $failed {, }]"
    exit 1
}
puts "crossings: all $total runs ran; the rows are in the logs"
