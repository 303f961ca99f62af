# ---------------------------------------------------------------------------
# config.mk  ORFS platform of the npp cell library
# ---------------------------------------------------------------------------
# PLATFORM_DIR points here, outside $(FLOW_HOME). NPP_ROOT is the project's
# root, NPP_LEF the library LEF and NPP_TECH the run's folder for the copies
# of the sky130hd KLayout files.
NPP_ROOT ?= $(abspath $(PLATFORM_DIR)/../..)
NPP_LEF  ?= $(NPP_ROOT)/lef/npp.lef
NPP_TECH ?= $(WORK_HOME)/tech
KIT_PLATFORM = $(FLOW_HOME)/platforms/sky130hd
export NPP_ROOT

export PROCESS = 130

# ---------------------------------------------------------------------------
# Technology, cells and corners
# ---------------------------------------------------------------------------
# The kit's technology LEF as it is; lef/npp.lef holds npp_site ahead of the
# cells, so the site is known before a macro names it.
export TECH_LEF  = $(KIT_PLATFORM)/lef/sky130_fd_sc_hd.tlef
export SC_LEF    = $(NPP_LEF)
export GDS_FILES = $(wildcard $(NPP_ROOT)/build/gds/npp_*.gds)

export CORNERS        = tt ss ff
export TT_LIB_FILES   = $(wildcard $(NPP_ROOT)/lib/tt_025C_1v80/*.lib)
export SS_LIB_FILES   = $(wildcard $(NPP_ROOT)/lib/ss_075C_1v80/*.lib)
export FF_LIB_FILES   = $(wildcard $(NPP_ROOT)/lib/ff_000C_1v80/*.lib)
export LIB_FILES      = $(TT_LIB_FILES)
export SLOW_LIB_FILES = $(SS_LIB_FILES)
export FAST_LIB_FILES = $(FF_LIB_FILES)

export DONT_USE_CELLS =
export FILL_CELLS     = npp_fill_2 npp_fill_1

# No tie and no buffer cell exists. The names only satisfy the flow's
# defaults, because every stage that would use them is switched off.
export TIEHI_CELL_AND_PORT    = npp_clkinv_2 Y
export TIELO_CELL_AND_PORT    = npp_clkinv_2 Y
export MIN_BUF_CELL_AND_PORTS = npp_clkinv_2 A Y
export ABC_DRIVER_CELL        = npp_clkinv_2
export ABC_LOAD_IN_FF         = 5

# ---------------------------------------------------------------------------
# Floorplan, taps and grid
# ---------------------------------------------------------------------------
export PLACE_SITE    = npp_site
export IO_PLACER_H   = met3
export IO_PLACER_V   = met2
export TAP_CELL_NAME = npp_tap_1
export TAPCELL_TCL   = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL       = $(PLATFORM_DIR)/pdn.tcl
export MAKE_TRACKS   = $(KIT_PLATFORM)/make_tracks.tcl

# Tap pitch from the rule table's tap_reach (15 um), less the tap's width,
# rounded down to whole microns.
export NPP_TAP_DISTANCE = 14

# ---------------------------------------------------------------------------
# Stages that would change the netlist
# ---------------------------------------------------------------------------
# The generator sets the phase of every domino input, so no stage may buffer,
# resize, clone, swap or remove a cell (design review DR-9).
export SKIP_REPAIR_TIE_FANOUT  = 1
export DONT_BUFFER_PORTS       = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_PIN_SWAP           = 1
export SKIP_GATE_CLONING       = 1
export SKIP_BUFFER_REMOVAL     = 1
export SKIP_LAST_GASP          = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export GPL_TIMING_DRIVEN       = 0

# The floorplan's repair_timing stops with no buffer cell (RSZ-0022); in its
# place remove_buffers runs, which finds no buffer in the library.
export REMOVE_ABC_BUFFERS      = 1

# No diode cell exists, so antenna violations are left to the router's
# layer choice and to signoff's antenna check.
export SKIP_ANTENNA_REPAIR          = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# ---------------------------------------------------------------------------
# Place and route
# ---------------------------------------------------------------------------
export PLACE_DENSITY         ?= 0.80
export MIN_ROUTING_LAYER      = met1
export MIN_CLK_ROUTING_LAYER  = met1
export MAX_ROUTING_LAYER      = met5
export DETAILED_ROUTE_END_ITERATION = 64
export FASTROUTE_TCL          = $(KIT_PLATFORM)/fastroute.tcl
export RCX_RULES              = $(KIT_PLATFORM)/rcx_patterns.rules

# ---------------------------------------------------------------------------
# KLayout, on run-time copies of the sky130hd files
# ---------------------------------------------------------------------------
export KLAYOUT_TECH_FILE = $(NPP_TECH)/sky130hd.lyt

export PWR_NETS_VOLTAGES = VDD 1.8
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER     = met1
