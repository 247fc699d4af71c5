# ---------------------------------------------------------------------------
# config.mk: ORFS design of the library block
# ---------------------------------------------------------------------------

BLOCK_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export YOLT_HOME  ?= $(abspath $(BLOCK_HOME)/../..)
export YOLT_BUILD ?= $(YOLT_HOME)/build

export DESIGN_NAME     = yolt_library
export DESIGN_NICKNAME = library
export PLATFORM        = yolt12t

# The netlist comes from netlist.py and needs no synthesis.
export SYNTH_NETLIST_FILES = $(YOLT_BUILD)/block/library/yolt_library.v
export VERILOG_FILES       = $(SYNTH_NETLIST_FILES)
export SDC_FILE            = $(BLOCK_HOME)/constraint.sdc

# Every instance keeps its cell, so no port buffers and no tie repair.
export PRE_FLOORPLAN_TCL      = $(BLOCK_HOME)/dont_touch.tcl
export DONT_BUFFER_PORTS      = 1
export SKIP_REPAIR_TIE_FANOUT = 1

# The registers are open to CTS alone, which repairs no timing, so no
# instance is resized while they are.
export PRE_CTS_TCL            = $(BLOCK_HOME)/release_registers.tcl
export POST_CTS_TCL           = $(BLOCK_HOME)/keep_registers.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# A core of 110 sites by 10 rows, about two tap pitches wide.
export DIE_AREA  = 0 0 59.80 48.96
export CORE_AREA = 4.60 4.08 55.20 44.88

export PLACE_DENSITY = 0.70
