# ----------------------------------------------------------------------------
# corners.tcl    Worst slack of each corner after the final report
# ----------------------------------------------------------------------------

# The final report reads the extraction once for both corners, and the fast
# corner then carries the slow view's pin loads. Reading it for each corner
# gives the fast corner its own loads.
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    set slack [sta::worst_slack $min_max -scene $corner]
    if { abs($slack) > 1e20 } {
      puts $report "$corner $check unconstrained"
    } else {
      puts $report [format "%s %s %.4f" $corner $check $slack]
    }
  }
}
close $report
