# mikosc datasheet plots from a signoff run and the timed model
#
#     tclsh scripts/datasheet.tcl [RUN] [OUT]
#
# RUN is the folder that `signoff run signoff/mikosc.toml` wrote (build/signoff/mikosc),
# OUT the folder of the plots (doc). It reads the figures that the command benches
# printed in RUN/spec/BENCH/CORNER/command.log, the model's parameters that the model
# bench wrote in RUN/spec/model/CORNER/model_params.txt and the start-up run's table,
# runs the timed model over every trim code in Icarus, and draws with gnuplot:
#     datasheet_trim.png     frequency against trim code (model, with transistor points)
#     datasheet_supply.png   frequency against supply at the code in use (transistors)
#     datasheet_temp.png     frequency against temperature at code 64, tt (transistors)
#     datasheet_startup.png  clock and converter from enable at tt (transistors)
# Each plot's title names where its points come from.

source [file join [file dirname [file normalize [info script]]] modelparam.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set run [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build signoff mikosc]}]]
set out [file normalize [expr {$argc > 1 ? [lindex $argv 1] : [file join $root doc]}]]
set work [file join $root build datasheet]
file mkdir $work
set corners {tt ss_cold ff_hot}

# figures that a command bench printed at a corner, as a dict
proc figures {bench corner} {
    global run
    set log [file join $run spec $bench $corner command.log]
    if {![file exists $log]} {
        error "datasheet: $log is missing"
    }
    set f [open $log r]
    set text [read $f]
    close $f
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc figure {bench corner name} {
    set all [figures $bench $corner]
    if {![dict exists $all $name]} {
        error "datasheet: $bench at $corner printed no $name"
    }
    return [dict get $all $name]
}

# the model's parameters at a corner
proc model_params {corner} {
    global run
    set path [file join $run spec model $corner model_params.txt]
    if {![file exists $path]} {
        error "datasheet: $path is missing"
    }
    set f [open $path r]
    set params [dict create]
    foreach line [split [read $f] \n] {
        if {[regexp {^(\w+)\s+(\S+)$} $line -> key value]} {
            dict set params $key $value
        }
    }
    close $f
    foreach key {VREF I C STEP V_OFF T_DEL T_START} {
        if {![dict exists $params $key]} {
            error "datasheet: $path has no $key"
        }
    }
    return $params
}

# the model's frequency at every code, {code f_mhz ...}
proc model_sweep {corner} {
    global work
    set params [model_params $corner]
    set overrides [dict merge $params [dict create SWEEP 1 VREF_IN [dict get $params VREF]]]
    set result {}
    foreach line [split [modelparam::icarus [file join $work sweep_$corner.vvp] $overrides] \n] {
        if {[regexp {^code (\d+) f_mhz (\S+)$} $line -> code f]} {
            lappend result $code $f
        }
    }
    if {[llength $result] != 256} {
        error "datasheet: the model sweep at $corner gave [expr {[llength $result] / 2}] codes"
    }
    return $result
}

proc write_data {name lines} {
    global work
    set path [file join $work $name]
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
    return $path
}

proc gnuplot {script} {
    global work
    set path [file join $work plot.gp]
    set f [open $path w]
    puts $f $script
    close $f
    exec gnuplot $path
}

set style "set terminal pngcairo size 640,400 font 'sans,10' noenhanced\nset grid\nset key top left\n"

# frequency against trim code
set model_files {}
set points {}
foreach corner $corners {
    set lines {}
    foreach {code f} [model_sweep $corner] {
        lappend lines "$code $f"
    }
    lappend model_files [write_data model_$corner.dat $lines]
    lappend points "0 [figure osc_trim $corner f_code0_mhz]" \
        "64 [figure osc_trim $corner f_mhz]" "127 [figure osc_trim $corner f_code127_mhz]"
}
set transistor_file [write_data trim_points.dat $points]
set plot "$style"
append plot "set output '[file join $out datasheet_trim.png]'\n"
append plot "set title 'Frequency against trim code: model lines, transistor points (osc_trim)'\n"
append plot "set xlabel 'trim code'\nset ylabel 'MHz'\nset xrange \[0:127\]\n"
append plot "plot "
set parts {}
foreach corner $corners file $model_files {
    lappend parts "'$file' using 1:2 with lines title 'model, $corner'"
}
lappend parts "'$transistor_file' using 1:2 with points pt 7 title 'transistors (rcc extracted)'"
lappend parts "4.0 with lines dt 2 lc 'black' title '4.00 MHz'"
append plot [join $parts ", \\\n    "]
gnuplot $plot

# frequency against supply at the code in use
set files {}
foreach corner $corners {
    set lines {}
    foreach v {1.62 1.8 1.98} name {f_low_mhz f_mid_mhz f_high_mhz} {
        lappend lines "$v [figure supply $corner $name]"
    }
    lappend files [write_data supply_$corner.dat $lines]
}
set plot "$style"
append plot "set output '[file join $out datasheet_supply.png]'\n"
append plot "set title 'Frequency against supply at the code in use (supply, transistors)'\n"
append plot "set xlabel 'supply (V)'\nset ylabel 'MHz'\nset key bottom right\n"
set parts {}
foreach corner $corners file $files {
    set code [figure supply $corner trim_code]
    lappend parts "'$file' using 1:2 with linespoints pt 7 title '$corner, code $code'"
}
append plot "plot [join $parts {, }]"
gnuplot $plot

# frequency against temperature at code 64, tt
set lines {}
foreach t {-40 27 105} name {f_cold_mhz f_room_mhz f_hot_mhz} {
    lappend lines "$t [figure temp_drift tt $name]"
}
set file [write_data temp.dat $lines]
set plot "$style"
append plot "set output '[file join $out datasheet_temp.png]'\n"
append plot "set title 'Frequency against temperature at code 64, tt (temp_drift, transistors)'\n"
append plot "set xlabel 'temperature (C)'\nset ylabel 'MHz'\nset key off\n"
append plot "plot '$file' using 1:2 with linespoints pt 7"
gnuplot $plot

# start-up from enable at tt
set table [file join $run spec startup tt startup.txt]
if {![file exists $table]} {
    error "datasheet: $table is missing"
}
set data [measure::read_table $table]
set lines {}
set times [measure::column $data time]
set en [measure::column $data v(en)]
set clk [measure::column $data v(clk)]
set top [measure::column $data v(xdut.xv2i.top)]
for {set i 0} {$i < [llength $times]} {incr i} {
    lappend lines "[expr {[lindex $times $i] * 1e6}] [lindex $en $i] [lindex $clk $i] [lindex $top $i]"
}
set file [write_data startup.dat $lines]
set plot "$style"
append plot "set output '[file join $out datasheet_startup.png]'\n"
append plot "set title 'Start-up from enable at tt, code [figure startup tt trim_code] (startup, transistors)'\n"
append plot "set xlabel 'us'\nset ylabel 'V'\nset y2label 'string top (V)'\nset y2tics\nset ytics nomirror\n"
append plot "set key top right\n"
append plot "plot '$file' using 1:2 with lines title 'en', '$file' using 1:3 with lines title 'clk', "
append plot "'$file' using 1:4 axes x1y2 with lines lw 2 title 'string top (I_REF)'"
gnuplot $plot

puts "datasheet: plots written to $out from $run"
