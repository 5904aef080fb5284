current_design sar_cal

set clk_period 50.0
set port_share 0.2

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every pin meets a kit buffer on the analog side (sky130_fd_sc_hd__buf_2)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# PORT DELAYS
# Port delays count from the mean clock arrival at the registers, which is zero until the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set port_delay [expr {$port_share * $clk_period}]
set_input_delay {*}$outside -max $port_delay [all_inputs -no_clocks]
set_input_delay {*}$outside -min 0 [all_inputs -no_clocks]
set_output_delay {*}$outside -max $port_delay [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
