# ---------------------------------------------------------------------------
# pdn.tcl: power grid over the 4.08 um rows
# ---------------------------------------------------------------------------

# Global connections
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Core grid
# The met1 rails follow the cells' own rails (0.48 um wide on the row edges).
# Each VDD strap has its VSS strap beside it, so a core of 12 um by 11 um
# still takes a pair on met4 and on met5. The met4 pitch is 60 sites and the
# met5 pitch six rows.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.60} -spacing {1.60} -pitch {27.60} -offset {6.90}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.60} -spacing {1.60} -pitch {24.48} -offset {6.12}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
