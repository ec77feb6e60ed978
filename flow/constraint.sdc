current_design lumen_seq
source /opt/signoff/sdc.tcl

# CLOCK
set period 1000
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set inputs [all_inputs -no_clocks]

# DRIVERS AND LOADS
# The clock comes from a leaf buffer of the chip's tree and the settings from
# the register bank's buffers. Each control drives the local inverter and
# switch gates of its cells (about 20 fF for rd) over some 200 um of met2.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.05 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# reset_n and the settings are launched by registers on the same clock about
# 1 mm away. The channel's switches have no setup of their own, but every
# control must settle within a tenth of a clock of its edge so that the
# controls keep their order, so the outside takes the other nine tenths.
# phase is held to the same budget, tighter than its register on the digital
# side needs.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 5.0 $inputs
set_input_delay {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max [expr {0.9 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
