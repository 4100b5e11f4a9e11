set corner $::env(FIGURES_CORNER)
set out $::env(FIGURES_DIR)

read_liberty $::env(FIGURES_LIBERTY)
read_db $::env(FIGURES_ODB)

set ::clock_tree_built 1
read_sdc $::env(FIGURES_SDC)

# derate applied here whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The SDC sets port loads, so the SPEF is read after it.
read_spef $::env(FIGURES_SPEF)

# slack
report_checks -path_delay max -format full_clock_expanded -digits 4 > $out/${corner}_setup_paths.rpt
report_checks -path_delay min -format full_clock_expanded -digits 4 > $out/${corner}_hold_paths.rpt
report_worst_slack -max -digits 4 > $out/${corner}_slack.rpt
report_worst_slack -min -digits 4 >> $out/${corner}_slack.rpt

# routing, cells and area, once
if {$corner ne "slow"} { exit }

set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
set antenna [check_antennas -report_file $out/antenna.rpt]

set logic 0
set physical 0
set area 0.0
set dbu [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL ENDCAP ENDCAP_PRE ENDCAP_POST}} {
    incr physical
    continue
  }
  incr logic
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

set report [open $out/design.rpt w]
puts $report "unrouted_nets $unrouted"
puts $report "antenna_violations $antenna"
puts $report "logic_cells $logic"
puts $report "physical_cells $physical"
puts $report [format "cell_area_um2 %.2f" $area]
puts $report [format "core_area_um2 %.2f" $core_area]
close $report
