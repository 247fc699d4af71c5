# ---------------------------------------------------------------------------
# config.mk: a counter with an asynchronous reset, refused in synthesis
# ---------------------------------------------------------------------------

COUNTER_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = yolt_counter_async
export PLATFORM    = yolt12t

export VERILOG_FILES = $(COUNTER_HOME)/counter.v
export SDC_FILE      = $(COUNTER_HOME)/constraint.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
