# ---------------------------------------------------------------------------
# release_registers.tcl: registers open to clock-tree synthesis
# ---------------------------------------------------------------------------

# CTS moves each register's clock pin onto a buffer's output, which
# dont_touch forbids, so the registers are released for CTS alone and
# keep_registers.tcl marks them again after it.
set registers [all_registers -cells]
unset_dont_touch $registers
puts "release_registers: [llength $registers] registers released for CTS"
