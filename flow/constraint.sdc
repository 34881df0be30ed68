# mikosc_logic constraints

# The block has no clock. Each latch is opened by its own event net, once a
# half-period, through the stretch that holds its gate open one stage longer.
# The sensing event comes first and the replica event follows after the
# measurement window, at least 3 ns later; the next sensing event waits for
# the whole shr sequence. Inputs and outputs are combinational
# paths to the matched switch controls, bounded by a maximum delay.
set half_period 125.0
set window_min 3.0
set path_max 5.0

create_clock -name sense -period $half_period \
    -waveform [list [expr {$half_period / 2}] $half_period] \
    [get_pins u_sense_gate/X]
create_clock -name replica -period $half_period \
    -waveform [list [expr {$half_period / 2 + $window_min}] [expr {$half_period + $window_min}]] \
    [get_pins u_replica_gate/X]

# Matched paths from the comparators to the switch controls
set_input_delay 0 -clock sense [get_ports {en s r}]
set_max_delay $path_max -from [get_ports {s r}] -to [all_outputs]
set_max_delay $path_max -from [get_clocks {sense replica}] -to [all_outputs]

# The timer's taps, hold stages and phase feedback come back from RC stages
# whose delay is the sequence's. The gates behind each one must add little to
# it, so each is held to the same bound as the event paths. Every edge on
# them follows a sensing or replica event, and an input without an arrival
# time would not be timed, so they arrive with the sensing event.
set timer_inputs [get_ports {tap_shr tap_margin tap_end tap_blank tap_arm en_dly back ph_fb_n phb_fb_n}]
set_input_delay 0 -clock sense $timer_inputs
set_max_delay $path_max -from $timer_inputs -to [all_outputs]

set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]

# Each timer output is an inverter of about the size of inv_1
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 $timer_inputs

# en is a static enable: its release is held by the shr sequence, not by a clock
set_false_path -from [get_ports en]

# Each latch's data input has settled long before its gate opens and holds still until
# the latch has moved, so no time is borrowed through it
set_false_path -to [get_pins {u_phase/D u_rphase/D}]
