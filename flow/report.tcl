# ==============================================================================
#  report.tcl   Worst slack of the routed counter at each corner
# ==============================================================================

set results $::env(RESULTS_DIR)

define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) { read_liberty -corner slow $library }
foreach library $::env(FAST_LIB_FILES) { read_liberty -corner fast $library }

read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

# Recovery and removal of the asynchronous resets count as setup and hold
sta::set_recovery_removal_checks_enabled 1

foreach corner {slow fast} {
    set setup [sta::worst_slack -max -corner $corner]
    set hold  [sta::worst_slack -min -corner $corner]
    puts [format "corner %-4s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
}
