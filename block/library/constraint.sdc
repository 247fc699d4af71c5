# ---------------------------------------------------------------------------
# constraint.sdc: library block timing
# ---------------------------------------------------------------------------

# The block has no sequential cell, so its ports are timed against a
# virtual clock of 10 ns.
create_clock -name vclk -period 10.0

set_input_delay  2.0 -clock vclk [all_inputs]
set_output_delay 2.0 -clock vclk [all_outputs]

set_driving_cell -lib_cell yolt__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]
