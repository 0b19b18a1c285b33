source $::env(SCRIPTS_DIR)/util.tcl

# ROUTED DESIGN
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/5_route.odb
read_sdc $::env(SDC_FILE)
source $::env(PLATFORM_DIR)/setRC.tcl
set_propagated_clock [all_clocks]

# EXTRACTION
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/5_route.spef
read_spef $::env(RESULTS_DIR)/5_route.spef

# SLACK PER CORNER
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -fields {slew cap} -digits 3
  report_checks -corner $corner -path_delay min -fields {slew cap} -digits 3
}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# AREA AND CELLS
report_design_area
report_cell_usage
