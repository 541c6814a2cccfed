# Traga decoder constraints

current_design traga_decoder

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# derate both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [get_ports {rst_n code[*] range}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.02 $outputs

# The code source and the reset release are clocked by clk upstream, and the
# level shifters must see settled selects well inside the cycle.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 5.0 $inputs
set_input_delay {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max 5.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
