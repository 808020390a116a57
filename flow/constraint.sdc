# Wadrota sequencer constraints

source /opt/signoff/sdc.tcl

# 200 MHz symbol clock
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [get_ports pol]

# 5% derate, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# count port delays from the mean clock arrival
set outside [at_mean_arrival clk]

# reset, enable and direction from the rising edge
set_input_delay {*}$outside -max 1.0 [get_ports {rst_n en dir}]
set_input_delay {*}$outside -min 0.2 [get_ports {rst_n en dir}]

# The symbol is launched on the falling edge by a register beside the sequencer, so it has
# half a period. Its 0.5 ns covers that register's clock-to-output at the slow corner.
set_input_delay {*}$outside -clock_fall -max 0.5 [get_ports {sym[*]}]
set_input_delay {*}$outside -clock_fall -min 0.2 [get_ports {sym[*]}]

# polarity to the selector
set_output_delay {*}$outside -max 1.0 [get_ports pol]
set_output_delay {*}$outside -min 0.0 [get_ports pol]
