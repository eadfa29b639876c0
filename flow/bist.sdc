current_design bist

# A step that loads the built tree loads a propagated clock; read again then,
# this file keeps the tree for its port budgets
if {![info exists ::clock_tree_built]} {
    set ::clock_tree_built [expr {[llength [sta::all_clocks]] > 0 && [[lindex [sta::all_clocks] 0] is_propagated]}]
}

# CLOCK
# The slice's cycle: 5 ns high first, then 3 ns low
create_clock -name CLK -period 8 -waveform {0 5} [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks CLK]
set_clock_transition 0.15 [get_clocks CLK]

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# The macro's input latches and the wire to them
set_load 0.01 [all_outputs]

# Port budgets count from the mean clock arrival at this block's registers,
# with which the macro's CLK pin is balanced where the two are placed
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# MACRO'S PINS
# Launched on the falling edge, these paths have the low phase for setup and
# the high phase for hold
set macro_pins [get_ports {A[*] D[*] RE WE}]
set_output_delay {*}$outside -max 0.5 $macro_pins
set_output_delay {*}$outside -min -0.1 $macro_pins

# Q: valid at most 6 ns after the edge, and held until the next read, so not
# before the fastest access of the next read
set_input_delay {*}$outside -max 6.0 [get_ports {Q[*]}]
set_input_delay {*}$outside -min 1.0 [get_ports {Q[*]}]

# USER'S SIDE
# Logic on the rising edge: half the cycle at most, and a fast flop's
# clock-to-output at least, which the path through the multiplexer must
# still carry past the macro's hold
set user_inputs [get_ports {A_USER[*] D_USER[*] RE_USER WE_USER}]
set_input_delay {*}$outside -max 4.0 $user_inputs
set_input_delay {*}$outside -min 0.2 $user_inputs

# TESTER'S SIDE
set tester_inputs [get_ports {TEST RESET_N}]
set_input_delay {*}$outside -max 2.0 $tester_inputs
set_input_delay {*}$outside -min 0.2 $tester_inputs
# RESET_N reaches only the reset synchroniser, whose release may come at any
# time; the synchronised reset's recovery and removal on every other flop
# stay timed on CLK
set_false_path -from [get_ports RESET_N]
set results [get_ports {DONE PASS FAIL_ADDR[*]}]
set_output_delay {*}$outside -max 2.0 $results
set_output_delay {*}$outside -min 0.0 $results
