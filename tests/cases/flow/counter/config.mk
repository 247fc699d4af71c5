# ---------------------------------------------------------------------------
# config.mk: a user's counter through the stock ORFS flow
# ---------------------------------------------------------------------------

COUNTER_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = yolt_counter
export PLATFORM    = yolt12t

export VERILOG_FILES = $(COUNTER_HOME)/counter.v
export SDC_FILE      = $(COUNTER_HOME)/constraint.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
