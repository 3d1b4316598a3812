# Encoder constraints

source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 5.0 [get_ports clk]

# Drivers and loads
set inputs [get_ports {rst_n fine[*] coarse[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.02 [all_outputs]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget the ports
# The latches decide on clk_cmp half a period after clk_enc and settle 0.26 to 0.51 ns later (comparator_tb, fast_hot
# and slow_cold). The clock tree of this block delays its registers by about as much (0.22 to 0.59 ns), so the inputs
# settle about half a period after the registers' clock. They change again half a period after it at the earliest,
# less 0.5 ns for skew between clk_cmp and clk_enc. The outputs keep 1 ns for the pins of the macro.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.5 $inputs
set_input_delay {*}$outside -min 2.0 $inputs
set_output_delay {*}$outside -max 1.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
