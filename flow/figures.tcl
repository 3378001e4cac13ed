# Figures of the routed block, after the stock final report has read the SPEF

set figures [open $::env(REPORTS_DIR)/6_felhr_figures.rpt w]

# worst slack per corner
foreach corner $::env(CORNERS) {
  puts $figures [format "%s setup_slack_ns %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $figures [format "%s hold_slack_ns %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

# unrouted nets: signal nets with two pins or more and no wire
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts $figures "unrouted_nets $unrouted"

# placed cells, fill aside
set cells 0
foreach inst [$block getInsts] {
  if {![[$inst getMaster] isFiller]} {
    incr cells
  }
}
puts $figures "cells $cells"
close $figures

# critical paths for reading
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    report_checks -path_delay $delay -corner $corner -format full_clock_expanded \
      -fields {slew cap input net fanout} > $::env(REPORTS_DIR)/6_felhr_${check}_${corner}.rpt
  }
}
