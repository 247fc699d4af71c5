# ---------------------------------------------------------------------------
# xschemrc: project setup over the SKY130 kit xschemrc
# ---------------------------------------------------------------------------

# Kit setup
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr {PDK_ROOT is not set; it must name the open_pdks install (for example /opt/pdk)}
  exit 1
}

# yolt sch places symbols from sky130A, so the kit must resolve the same library.
set env(PDK) sky130A
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Netlisting
set top_is_subckt 1
set lvs_netlist   0
set spiceprefix   1

# The kit opens a bespice TCP port at start-up, which parallel batch runs fight over.
set bespice_listen_port {}
