current_design halim_ctrl

# CLOCK
# 20 ns is 50 MHz, 2.5 times the 20 MHz the channel needs at least.
set clk_period 20.0
set io_budget [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# PORTS
# Every logic pin of the channel passes a kit sg13g2_buf_1.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 $outputs  ;# pF

# The channel releases rst_n about 10 us before the first clk edge. It is
# still timed as a synchronous input, so that recovery and removal are checked.
set_input_delay -clock clk -max $io_budget $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max $io_budget $outputs
set_output_delay -clock clk -min 0.0 $outputs

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
