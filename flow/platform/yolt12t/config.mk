# ---------------------------------------------------------------------------
# config.mk: ORFS platform of the Yolt 12-track row
# ---------------------------------------------------------------------------

export PROCESS = 130

# The views come from the Yolt build beside this folder unless YOLT_BUILD
# names another one.
export YOLT_HOME   ?= $(abspath $(PLATFORM_DIR)/../../..)
export YOLT_BUILD  ?= $(YOLT_HOME)/build
export YOLT_CORNER ?= tt_027C_1v80

ifeq ($(strip $(PDK_ROOT)),)
  $(error yolt12t: PDK_ROOT is not set)
endif

# ---------------------------------------------------------------------------
# Technology and cells
# ---------------------------------------------------------------------------

export TECH_LEF = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export SC_LEF   = $(YOLT_BUILD)/views/lef/yolt12t_site.lef

YOLT_LEFS := $(sort $(wildcard $(YOLT_BUILD)/views/lef/yolt__*.lef))
YOLT_GDS  := $(sort $(wildcard $(YOLT_BUILD)/gds/yolt__*.gds))
YOLT_LIB  := $(YOLT_BUILD)/views/lib/$(YOLT_CORNER)/yolt12t.lib

# A missing view would otherwise surface much later, as an empty cell in
# the merged GDS or an unknown master in floorplan.
ifeq ($(wildcard $(TECH_LEF)),)
  $(error yolt12t: no technology LEF at $(TECH_LEF))
endif
ifeq ($(wildcard $(SC_LEF)),)
  $(error yolt12t: no site LEF at $(SC_LEF); run make cells in $(YOLT_HOME))
endif
ifeq ($(YOLT_LEFS),)
  $(error yolt12t: no cell LEF under $(YOLT_BUILD)/views/lef)
endif
ifneq ($(words $(YOLT_LEFS)),$(words $(YOLT_GDS)))
  $(error yolt12t: $(words $(YOLT_LEFS)) cell LEFs but $(words $(YOLT_GDS)) cell GDS files under $(YOLT_BUILD))
endif
ifeq ($(wildcard $(YOLT_LIB)),)
  $(error yolt12t: no Liberty at $(YOLT_LIB))
endif

export ADDITIONAL_LEFS += $(YOLT_LEFS)
export LIB_FILES        = $(YOLT_LIB) $(ADDITIONAL_LIBS)
export GDS_FILES        = $(YOLT_GDS) $(ADDITIONAL_GDS)

export DONT_USE_CELLS += yolt__tap_1 yolt__fill_1 yolt__fill_2
export FILL_CELLS     ?= yolt__fill_2 yolt__fill_1

# ---------------------------------------------------------------------------
# Synthesis
# ---------------------------------------------------------------------------

export TIEHI_CELL_AND_PORT    = yolt__conb_1 HI
export TIELO_CELL_AND_PORT    = yolt__conb_1 LO
export MIN_BUF_CELL_AND_PORTS = yolt__buf_2 A X
export ABC_DRIVER_CELL        = yolt__buf_2
export ABC_LOAD_IN_FF         = 5

# Flip-flops map onto yolt__tspcff_1, which has no set or reset, and a
# register with an asynchronous one is refused by name before synthesis.
export DFF_LIB_FILE           ?= $(YOLT_LIB)
export SYNTH_CANONICALIZE_TCL ?= $(PLATFORM_DIR)/registers.tcl

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

export PLACE_SITE     = yolt12t
export IO_PLACER_H   ?= met3
export IO_PLACER_V   ?= met2
export PDN_TCL       ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME  = yolt__tap_1
export TAPCELL_TCL   ?= $(PLATFORM_DIR)/tapcell.tcl

# ---------------------------------------------------------------------------
# Place and route
# ---------------------------------------------------------------------------

export PLACE_DENSITY         ?= 0.60
export CTS_BUF_LIST          ?= yolt__buf_2
export MIN_ROUTING_LAYER     ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER     ?= met5
export FASTROUTE_TCL         ?= $(PLATFORM_DIR)/fastroute.tcl

# ---------------------------------------------------------------------------
# GDS
# ---------------------------------------------------------------------------

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/yolt12t.lyt

export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER     ?= met1
