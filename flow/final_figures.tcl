#==============================================================================
# final_figures.tcl  worst slack at each corner and logic area
#==============================================================================

set figures [open $::env(REPORTS_DIR)/6_figures.rpt w]

# slack with the extracted parasitics that final_report has just read
foreach corner $::env(CORNERS) {
  puts $figures "setup_slack_ns $corner [format %.4f [sta::worst_slack -max -corner $corner]]"
  puts $figures "hold_slack_ns $corner [format %.4f [sta::worst_slack -min -corner $corner]]"
}

# logic cells only: fillers and other spacers are left out
set area  0.0
set count 0
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
  incr count
}
puts $figures "area_um2 [format %.1f $area]"
puts $figures "cells $count"
close $figures
