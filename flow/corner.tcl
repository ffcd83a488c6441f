# LIBRARIES
source $::env(PLATFORM_TCL)
set corner $::env(FLOW_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}

# DESIGN
# The routed layout is timed on its extracted parasitics. After the clock tree, the placed design is
# timed on the placement's estimate, as the flow's own hold repair saw it.
set stage $::env(FLOW_STAGE)
if {$stage eq "final"} {
  read_db $::env(RESULTS_DIR)/6_final.odb
  read_sdc $::env(FLOW_SDC)
  read_spef $::env(RESULTS_DIR)/6_final.spef
} elseif {$stage eq "cts"} {
  read_db $::env(RESULTS_DIR)/4_cts.odb
  read_sdc $::env(FLOW_SDC)
  source $::env(PLATFORM_DIR)/setRC.tcl
  estimate_parasitics -placement
} else {
  error "no stage named $stage"
}
set_propagated_clock [all_clocks]

# REPORT
puts "corner = $corner"
puts "stage = $stage"
set libraries {}
foreach library [get_libs *] {
  lappend libraries [get_name $library]
}
puts "libraries = [lsort $libraries]"
report_units
puts "SLACK"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "DIV_CLK LATENCY"
report_clock_latency -clocks div_clk -digits 3
puts "COUNTER CROSSING"
report_checks -path_delay max -from [get_clocks div_clk] -to [get_clocks ref_clk] -format end \
  -group_path_count 1000 -digits 3

# CELLS
# Fill, decap and tap cells are left out of the logic's count and area.
set cells 0
set area 0.0
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER ENDCAP}
      || [string match DECAP* [$master getName]]} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "CELLS"
puts "cells = $cells"
puts [format "logic_area_um2 = %.2f" $area]
puts "END OF REPORT"
