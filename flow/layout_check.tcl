# ----------------------------------------------------------------------------
# layout_check.tcl  antenna check and area of the final layout
# ----------------------------------------------------------------------------
set results $::env(RESULTS_DIR)

read_db $results/6_final.odb

check_antennas -report_file $::env(ANTENNA_REPORT)
report_design_area
