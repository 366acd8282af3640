# Worst setup and hold slack of the routed litint_seq, one report per corner and check
# Run by `make run` of ORFS, so CORNERS, the corners' Liberty and the result folders are the flow's own.

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
set_propagated_clock [all_clocks]

# The flow's final step extracts 6_final.spef with OpenRCX and the platform's rules. It is one
# nominal extraction, so both corners are timed on the same parasitics.
read_spef $::env(RESULTS_DIR)/6_final.spef
report_parasitic_annotation -report_unannotated

# Reports
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format slack_only -digits 3 \
    > $::env(REPORTS_DIR)/final_setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -format slack_only -digits 3 \
    > $::env(REPORTS_DIR)/final_hold_$corner.rpt
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 3
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 3
}
