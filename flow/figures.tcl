# ============================================================================
# figures.tcl : one corner's slacks and cells on the final layout
# ============================================================================

read_liberty $::env(FIGURE_LIBERTY)
read_db $::env(FIGURE_RESULTS)/6_final.odb

# The port budgets follow the built tree with its parasitics, and the SDC's
# loads are timed right only once the SPEF is read again
set ::clock_tree_built 1
read_spef $::env(FIGURE_RESULTS)/6_final.spef
source $::env(FIGURE_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FIGURE_RESULTS)/6_final.spef

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

if {![check_setup -verbose]} {
  error "check_setup found unclocked, unconstrained or looped paths"
}

foreach {side check} {max setup min hold} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  if {abs($slack) >= 1e6} {
    error "no constrained $check path"
  }
  puts [format "%s_slack_ns = %.4f" $check $slack]
}

# ----------------------------------------------------------------------------
# Antennas and cells
# ----------------------------------------------------------------------------

puts [format "antenna_nets = %d" [check_antennas]]

# Cells that drive a signal; taps, fillers, decaps and diodes are left out
set block [ord::get_db_block]
set units [[ord::get_db_tech] getDbUnitsPerMicron]
set count 0
set area  0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  set drives 0
  foreach terminal [$master getMTerms] {
    if {[$terminal getIoType] eq "OUTPUT" && [$terminal getSigType] in {SIGNAL CLOCK}} {
      set drives 1
    }
  }
  if {!$drives} continue
  incr count
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
set die      [$block getDieArea]
set die_area [expr {double([$die dx]) * [$die dy] / $units / $units}]

puts [format "cell_count = %d" $count]
puts [format "cell_area_um2 = %.1f" $area]
puts [format "die_area_um2 = %.1f" $die_area]
