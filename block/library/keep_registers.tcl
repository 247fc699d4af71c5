# ---------------------------------------------------------------------------
# keep_registers.tcl: registers kept again after clock-tree synthesis
# ---------------------------------------------------------------------------

set registers [all_registers -cells]
set_dont_touch $registers
puts "keep_registers: [llength $registers] registers kept"
