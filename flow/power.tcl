# Power estimate of the routed controller at typical

set results $::env(RESULTS_DIR)
set report $::env(REPORTS_DIR)/qpll_power_typ.rpt
read_liberty $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
source $::env(QPLL_CTRL_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Toggle every input a tenth of the clock cycles and propagate that through the logic
set activity 0.1
set_power_activity -input -activity $activity
report_power -digits 6 > $report
set out [open $report a]
puts $out "Input activity $activity"
close $out
