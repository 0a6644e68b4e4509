# ============================================================================
# post_cts.tcl : port budgets on the built tree, then timing repair
# ============================================================================

set ::clock_tree_built 1
source $::env(CALIBRATOR_SDC)

repair_timing_helper

if {[catch {detailed_placement} message]} {
  error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
