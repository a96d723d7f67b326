# one corner alone on the final database, with the sign-off derate
foreach lib $::env(VINSCO_LIBS) {
  read_liberty $lib
}
read_db $::env(VINSCO_ODB)

set ::clock_tree_built 1
read_sdc $::env(VINSCO_SDC)
read_spef $::env(VINSCO_SPEF)

set_timing_derate -early [expr {1.0 - $::env(VINSCO_DERATE)}]
set_timing_derate -late [expr {1.0 + $::env(VINSCO_DERATE)}]

puts "time unit [format %.0e [sta::unit_scale time]]"
check_setup -verbose
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 1
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 1

# core area and standard cells, fill and taps aside
set block [ord::get_db_block]
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts "core_area_um2 = [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]"
set cells 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] eq "CORE"} {
    incr cells
  }
}
puts "cells = $cells"
