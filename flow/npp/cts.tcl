# ---------------------------------------------------------------------------
# cts.tcl  Clock step that keeps the generated tree
# ---------------------------------------------------------------------------
# Stands in for the flow's cts.tcl, which would clone the tree's inverters and
# stop for want of a clock buffer. The tree is the generator's, so this step
# only propagates its clocks and reads the SDC again for the port budgets.
utl::set_metrics_stage "cts__{}"
source $::env(SCRIPTS_DIR)/load.tcl
load_design 3_place.odb 3_place.sdc

set ::clock_tree_built 1
log_cmd read_sdc $::env(NPP_SDC)
set_propagated_clock [all_clocks]

log_cmd estimate_parasitics -placement
report_clock_skew
report_metrics 4 "cts final"

orfs_write_db $::env(RESULTS_DIR)/4_1_cts.odb
orfs_write_sdc $::env(RESULTS_DIR)/4_cts.sdc
