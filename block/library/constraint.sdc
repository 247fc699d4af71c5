# ---------------------------------------------------------------------------
# constraint.sdc: library block timing
# ---------------------------------------------------------------------------

create_clock -name clk -period 10.0 [get_ports CLK]

set_input_delay  2.0 -clock clk [all_inputs -no_clocks]
set_output_delay 2.0 -clock clk [all_outputs]

set_driving_cell -lib_cell yolt__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
