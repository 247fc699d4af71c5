# ---------------------------------------------------------------------------
# dont_touch.tcl: keep every instance of the library block
# ---------------------------------------------------------------------------

# global_connect skips instances marked dont_touch, so the supply pins are
# joined here first, as the platform's pdn.tcl joins them.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_dont_touch [get_cells *]
puts "dont_touch: [llength [get_cells *]] instances"
