# ---------------------------------------------------------------------------
# config.mk: a user's chain of Yolt cells through the stock ORFS flow
# ---------------------------------------------------------------------------

CHAIN_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = yolt_chain
export PLATFORM    = yolt12t

export VERILOG_FILES = $(CHAIN_HOME)/chain.v
export SDC_FILE      = $(CHAIN_HOME)/constraint.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Timing-driven placement begins by removing buffers, which would take the
# buf_2 stages out of the chain.
export GPL_TIMING_DRIVEN = 0
