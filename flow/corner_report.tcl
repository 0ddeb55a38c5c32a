# ============================================================================
# corner_report.tcl  Slack, delay chains and open nets of the routed logic
# ============================================================================

set corner_report $::env(REPORTS_DIR)/6_corners.rpt
set stream [open $corner_report w]
puts $stream "time unit [sta::unit_scale_abbrev_suffix time]"
close $stream

# ----------------------------------------------------------------------------
# Worst slack by path group
# ----------------------------------------------------------------------------
foreach corner $::env(CORNERS) {
  set stream [open $corner_report a]
  puts $stream "corner $corner setup"
  close $stream
  report_checks -path_delay max -scenes $corner -format slack_only >> $corner_report

  set stream [open $corner_report a]
  puts $stream "corner $corner hold"
  close $stream
  report_checks -path_delay min -scenes $corner -format slack_only >> $corner_report
}

# ----------------------------------------------------------------------------
# Delay chain stages
# ----------------------------------------------------------------------------
set chain_cells [get_cells -hierarchical *.u_stage]
foreach corner $::env(CORNERS) {
  foreach cell $chain_cells {
    set name [get_full_name $cell]
    set stream [open $corner_report a]
    puts $stream "stage $name corner $corner"
    close $stream
    report_dcalc -from $name/A -to $name/Y -scene $corner -max >> $corner_report
  }
}

# ----------------------------------------------------------------------------
# Open nets
# ----------------------------------------------------------------------------
# A signal net with two or more pins and no wire is unrouted.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] } {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $pins > 1 && [$net getWire] == "NULL" } {
    incr unrouted
  }
}
set stream [open $corner_report a]
puts $stream "unrouted nets $unrouted"
close $stream
