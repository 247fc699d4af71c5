# ---------------------------------------------------------------------------
# constraint.sdc: timing of the counter with an asynchronous reset
# ---------------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports clk]

set_input_delay  2.0 -clock clk [all_inputs -no_clocks]
set_output_delay 2.0 -clock clk [all_outputs]
