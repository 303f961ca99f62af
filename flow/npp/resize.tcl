# ---------------------------------------------------------------------------
# resize.tcl  Placement step that keeps every cell
# ---------------------------------------------------------------------------
# Stands in for the flow's resize.tcl, whose repair_design stops with no
# buffer cell and would otherwise buffer and resize. The slew and load
# limits are reported here and judged by signoff on the routed block.
utl::set_metrics_stage "placeopt__{}"
source $::env(SCRIPTS_DIR)/load.tcl
load_design 3_3_place_gp.odb 2_floorplan.sdc

log_cmd estimate_parasitics -placement
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "Floating nets: "
report_floating_nets
report_metrics 3 "resizer" true false

orfs_write_db $::env(RESULTS_DIR)/3_4_place_resized.odb
