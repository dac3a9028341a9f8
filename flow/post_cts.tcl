# Timing repair after the clock tree
# The port budgets count from the built tree's mean arrival, so the SDC is read again with the
# tree in place before setup and hold are repaired.
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
estimate_parasitics -placement

# ck400 against clk
# The two trees are built apart, and the small ck400 tree arrives about 0.6 ns ahead of the clk
# tree at the slow corner, which the half-period paths from clk into the gearbox can't spare.
# Buffers at the ck400 root bring its mean arrival up to that of clk.
set step_cell sg13g2_buf_8
set root [[ord::get_db_block] findBTerm ck400]
set box [$root getBBox]
set micron [[ord::get_db_block] getDbUnitsPerMicron]
set location [list [expr {double([$box xMin]) / $micron}] [expr {double([$box yMin]) / $micron}]]
# The ck400 buffers leave the clk tree alone, so its mean arrival is measured once.
set ::clk_arrival [mean_clock_arrival clk slow]
proc ck400_lag {} {
  expr {$::clk_arrival - [mean_clock_arrival ck400 slow]}
}
proc add_ck400_buffers {first count cell location} {
  for {set index $first} {$index < $first + $count} {incr index} {
    insert_buffer -buffer_cell $cell -net [get_nets ck400] -location $location \
      -buffer_name ck400_balance_$index -net_name ck400_balance_$index
  }
  estimate_parasitics -placement
  return [expr {$first + $count}]
}

# one buffer measures the step, then the rest are added at once
set count 0
set lag [ck400_lag]
if {$lag > 0.05} {
  set count [add_ck400_buffers $count 1 $step_cell $location]
  set step [expr {$lag - [ck400_lag]}]
  if {$step <= 0} { error "post_cts.tcl: a buffer at the ck400 root added no delay" }
  set more [expr {min(12, int(round(($lag - $step) / $step)))}]
  if {$more > 0} { set count [add_ck400_buffers $count $more $step_cell $location] }
}
puts "ck400 balanced with $count $step_cell, mean arrival at slow: clk [format %.3f $::clk_arrival], ck400 [format %.3f [mean_clock_arrival ck400 slow]]"
detailed_placement
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
