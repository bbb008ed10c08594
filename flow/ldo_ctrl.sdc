# ldo_ctrl on the radio's 32.768 kHz always-on clock
current_design ldo_ctrl

set period 30517.578
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# derates for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# Every input is timed against clk. The radio launches rst_n, mode_req and the trim write from
# its own always-on flops on this clock. en_req and pgood are asynchronous and enter through
# two flops, so their budget only bounds the wire to the first one.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs

set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
