# ---------------------------------------------------------------------------
# config.mk  ORFS design settings of cla8
# ---------------------------------------------------------------------------
NPP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export PLATFORM     = npp
export PLATFORM_DIR = $(NPP_ROOT)/flow/npp
export DESIGN_NAME  = cla8

# The generated netlist as it is, with no synthesis
export SYNTH_NETLIST_FILES = $(NPP_ROOT)/designs/cla8/cla8_gates.v
export VERILOG_FILES       = $(NPP_ROOT)/rtl/cla8.v
export SDC_FILE            = $(NPP_ROOT)/designs/cla8/cla8.sdc
export NPP_SDC             = $(SDC_FILE)

# Floorplan; the request is in percent, and signoff's utilisation_pct is
# the figure reported
export CORE_UTILIZATION  ?= 70
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 4
export PLACE_DENSITY     ?= 0.85
