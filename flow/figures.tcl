# Figures of the routed controller

set figures [open $::env(REPORTS_DIR)/qpll_figures.rpt w]

# Write the worst slack of each check at each corner
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack -group_path_count 1]
    if { [llength $paths] == 0 } {
      error "no $check path at the $corner corner"
    }
    set slack [get_property [lindex $paths 0] slack]
    puts $figures [format "%s_slack_%s_ns %.4f" $check $corner $slack]
  }
}

# Count the cells and their area, fillers aside
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } {
    continue
  }
  incr cells
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / ($units * $units) }]
}
puts $figures "cells $cells"
puts $figures [format "area_um2 %.1f" $area]
set core [$block getCoreArea]
puts $figures [format "core_area_um2 %.1f" \
  [expr { double([$core dx]) * [$core dy] / ($units * $units) }]]
close $figures

# Keep the unclocked and unconstrained points for the bench to check
check_setup -verbose > $::env(REPORTS_DIR)/qpll_check_setup.rpt
