# ---------------------------------------------------------------------------
# setRC.tcl: wire parasitics for placement estimates
# ---------------------------------------------------------------------------

# Layer and via resistance and capacitance are those of the technology LEF,
# which OpenROAD reads with it, so no set_layer_rc overrides them here.
set_wire_rc -signal -layer met1
set_wire_rc -clock  -layer met3
