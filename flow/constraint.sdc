# osavia_seq at 10 MHz, both corners with a 5% derate
current_design osavia_seq

set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]

# OSC runs up to 16 MHz with a shorted stem; its domain meets clk only through synchronisers
create_clock -name osc -period 50.0 [get_ports osc]
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks osc]

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# rst_n and start are asynchronous; each enters through its own two-flop synchroniser
set_input_delay [expr 0.2 * $clk_period] -clock clk [get_ports {rst_n start}]
set_false_path -from [get_ports {rst_n start}]

set_output_delay [expr 0.2 * $clk_period] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
