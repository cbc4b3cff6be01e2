# ----------------------------------------------------------------------------
# corner_timing.tcl  routed sequencer timing at one corner
# ----------------------------------------------------------------------------
set results $::env(RESULTS_DIR)
set corner  $::env(TIMING_CORNER)

# ---- design and parasitics -------------------------------------------------
read_liberty $::env(TIMING_LIB)
read_db      $results/6_final.odb
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef

# ---- derate ----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- reports ---------------------------------------------------------------
puts "corner $corner"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_parasitic_annotation -report_unannotated
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
