# kuwen_agc at its real clock: 32 kHz (31.25 us), the receiver's bit clock x 32 (16 comparator
# decisions per 1 kbit/s bit, comp_clk = clk / 2). Inputs come from the comparators and the slicer,
# which the logic samples half a comparator period after they decide (RTL header); 20 % of the
# period is given to them and to the outputs' loads, far beyond what the cells need.
current_design kuwen_agc

set clk_period 31250.0
set clk_io_pct 0.2
create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]
