# Final timing at one corner: the routed layout, extracted afresh, against one Liberty
# Each corner runs in its own session, because with several corners loaded a generated clock
# takes its latency from a mix of them.

foreach name {FLOW_RESULTS FLOW_CORNER FLOW_LIB FLOW_SDC FLOW_RCX_RULES FLOW_RC_SCALE FLOW_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "corner_timing.tcl: $name is not set"
  }
}

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb

# parasitics, scaled to the corner
# OpenRCX holds one nominal rule set for this kit, so the slow corner takes its RC 11 % up and
# the fast corner 11 % down.
set scale $::env(FLOW_RC_SCALE)
set spef $::env(FLOW_REPORT).spef
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $spef
read_spef $spef

# constraints with the built tree, then the parasitics again for the loads the SDC sets
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $spef

# worst path of each group
set report [open $::env(FLOW_REPORT) w]
puts $report "corner $::env(FLOW_CORNER)"
puts $report "rc_scale $scale"
foreach {kind side} {setup max hold min} {
  foreach end [find_timing_paths -path_delay $side -group_path_count 1 -sort_by_slack] {
    puts $report "$kind [format %.4f [get_property $end slack]] [get_full_name [get_property $end endpoint]]"
  }
}

set block [ord::get_db_block]
set cells 0
set cell_area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  incr cells
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
puts $report "cells $cells"
puts $report "core_area_um2 [format %.1f $core_area]"
puts $report "cell_area_um2 [format %.1f [expr {double($cell_area) / $micron / $micron}]]"
close $report

# paths for the log
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
