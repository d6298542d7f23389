# Wake sequencer constraints

# Port budgets count from the registers' mean clock arrival once the tree is
# built, and from the clock port before it (signoff help timing).
source /opt/signoff/sdc.tcl

set inputs [get_ports {rst_n en gain[*]}]
set outputs [get_ports {bias_on amp_on charge mute ready code[*]}]

# Clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The heaviest output, amp_on, drives the gate drivers' buf_8 and buf_16
# (21 fF) and the wire to them. Every output gets that load.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.03 $outputs

# Budget the ports
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Bound the asynchronous inputs
# rst_n and en reach the clock gate, the synchroniser and the clears, and
# gain reaches its own synchroniser, with no relation to clk, so they get no
# hold check. The bound counts the input delay
# and holds the slow copy of en within one period. The state registers first
# act on en at the second gated edge after it, so the chain itself has two.
set_false_path -hold -from $inputs
set_max_delay 10.0 -ignore_clock_latency -from $inputs
