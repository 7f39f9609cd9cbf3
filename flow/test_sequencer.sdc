source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# DRIVE AND LOAD
# The clock comes from a kit OR gate outside the module, which gates it. The other inputs are taken as buf_1 drivers,
# and each output as one small gate and its wire (10 fF).
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__or2_1 -from_pin B -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $inputs
set_load 0.01 [all_outputs]

# PORT BUDGETS
# The tester's inputs, HIT from the comparator's latch and the logic behind the outputs all switch on CLK
# outside the module, and a fifth of the period is left to them on each side.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# BUSY and STROBE stop the OR gates of the sequencer's and the comparator's clocks, so they must settle while
# CLK is still high: half the period, less the tree's latency and the stop gate, with 0.2 ns to spare.
set_output_delay {*}$outside -max 6.0 [get_ports {busy strobe}]
