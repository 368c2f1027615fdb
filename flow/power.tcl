# power of the routed block at the typical corner, run through the flow's own make run
foreach library $::env(TC_NLDM_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# fb is timed at its calibration rate but runs at the reference rate once locked
create_clock -name fb_clk -period 4000 [get_ports fb]
set_propagated_clock [all_clocks]

report_power -digits 4 > $::env(REPORTS_DIR)/6_power_typical.rpt
