# ------------------------------------------------------------------------------
# drc.tcl  detailed-router rule check of the final layout
# ------------------------------------------------------------------------------

read_db $::env(RESULTS_DIR)/6_final.odb
drt::check_drc -output_file $::env(DRC_REPORT)
