# Constraints of byte_logic

# clocks
# ck400 comes from the same source as clk with coinciding rising edges, so paths between the two
# are timed as synchronous. dqs is mesochronous with clk at an unknown phase, and every path
# between them is bounded below.
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name ck400 -period 2.5 [get_ports ck400]
create_clock -name dqs -period 1.25 [get_ports dqs]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -setup 0.10 [get_clocks {ck400 dqs}]
set_clock_uncertainty -hold 0.05 [get_clocks {clk ck400 dqs}]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derate on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set at_clk [at_mean_arrival clk]
set at_ck400 [at_mean_arrival ck400]
set at_dqs [at_mean_arrival dqs]

# register port
set register_inputs [get_ports {paddr[*] pwrite pwdata[*] psel penable}]
set register_outputs [get_ports {prdata[*] pready}]
set_input_delay {*}$at_clk -max 3.0 $register_inputs
set_input_delay {*}$at_clk -min 0.1 $register_inputs
set_output_delay {*}$at_clk -max 3.0 $register_outputs
set_output_delay {*}$at_clk -min 0.0 $register_outputs

# reset, asserted asynchronously and released on clk
set_input_delay {*}$at_clk -max 3.0 [get_ports rst_n]
set_input_delay {*}$at_clk -min 0.1 [get_ports rst_n]

# analog controls
set analog_controls [get_ports {pd_code[*] pu_code[*] vref_code[*] zq_pd_code[*] zq_pu_code[*] setting odt_en zq_phase zq_clk trim_code[*] deskew_code[*]}]
set_output_delay {*}$at_clk -max 3.0 $analog_controls
set_output_delay {*}$at_clk -min 0.0 $analog_controls

# serializer inputs
# Each ser_mux2 latches d0 and d1 of its lane when ck400 rises and d2 and d3 when it falls. The
# latches need 285 ps of setup at ss and let the data change 155 ps before the edge (make
# ser_timing, schematic). The budget adds 115 ps for the skew between this block's ck400 and the
# serializers' to that setup, and asks for 100 ps of hold after the edge.
set rise_inputs {}
set fall_inputs {}
for {set lane 0} {$lane < 10} {incr lane} {
  lappend rise_inputs "d\[[expr {4 * $lane}]\]" "d\[[expr {4 * $lane + 1}]\]"
  lappend fall_inputs "d\[[expr {4 * $lane + 2}]\]" "d\[[expr {4 * $lane + 3}]\]"
}
set_output_delay {*}$at_ck400 -max 0.4 [get_ports $rise_inputs]
set_output_delay {*}$at_ck400 -min -0.1 [get_ports $rise_inputs]
set_output_delay {*}$at_ck400 -clock_fall -max 0.4 [get_ports $fall_inputs]
set_output_delay {*}$at_ck400 -clock_fall -min -0.1 [get_ports $fall_inputs]

# slicer decisions
# q_rise is valid 550 ps after the dqs rising edge at the latest (the sampler's clk_to_q limit)
# and q_fall the same after the falling edge. The least clock-to-q seen was 270 ps at ff with
# 10 mV of overdrive. A 30 times larger overdrive shortens the StrongARM's regeneration by ln 30,
# about 3.4 time constants or roughly 100 ps at ff (estimated, not simulated), so 150 ps is
# taken as the earliest change. Each slicer holds its decision for a whole strobe period, and
# the gearbox captures it on the next edge of its own direction, so setup sees one period less
# 550 ps and hold sees the 150 ps.
set_input_delay {*}$at_dqs -max 0.55 [get_ports {q_rise[*]}]
set_input_delay {*}$at_dqs -min 0.15 [get_ports {q_rise[*]}]
set_input_delay {*}$at_dqs -clock_fall -max 0.55 [get_ports {q_fall[*]}]
set_input_delay {*}$at_dqs -clock_fall -min 0.15 [get_ports {q_fall[*]}]

# exceptions
proc cells_of {pattern} {
  set cells [get_cells $pattern]
  if {![llength $cells]} { error "byte_logic.sdc: no cell matches $pattern" }
  return $cells
}

# comparator output
# zq_out is asynchronous and enters a two-flop synchroniser.
set_input_delay {*}$at_clk 0.0 [get_ports zq_out]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports zq_out] ;# asynchronous input, bounded
set_false_path -hold -from [get_ports zq_out] ;# asynchronous input, no hold

# receive FIFO crossings between dqs and clk
# The Gray-coded pointers enter two-flop synchronisers. A bound of one dqs period keeps the
# skew between pointer bits under the time between pointer steps (two dqs periods on the write
# side, one clk period on the read side). An entry is read at least two clk periods after the
# write pointer that covers it was published, so its data is bounded at two dqs periods. Hold
# across a crossing at an unknown phase means nothing.
set read_sync [cells_of {u_rx.g_read_sync*.u_sync.first*}]
set write_sync [cells_of {u_rx.g_write_sync*.u_sync.first*}]
set fifo_entries [cells_of {u_rx.fifo*}]
set read_words [cells_of {u_rx.words*}]
set_max_delay 1.25 -ignore_clock_latency -from [get_clocks clk] -to $read_sync ;# read pointer into dqs
set_false_path -hold -from [get_clocks clk] -to $read_sync ;# read pointer into dqs, no hold
set_max_delay 1.25 -ignore_clock_latency -from [get_clocks dqs] -to $write_sync ;# write pointer into clk
set_false_path -hold -from [get_clocks dqs] -to $write_sync ;# write pointer into clk, no hold
set_max_delay 2.5 -ignore_clock_latency -from $fifo_entries -to $read_words ;# FIFO entries into clk
set_false_path -hold -from $fifo_entries -to $read_words ;# FIFO entries into clk, no hold

# resets of the fast domains
# The dqs domain leaves reset through its own two-flop synchroniser on dqs. The ck400 registers
# of the transmit gearbox take rst_n directly, and a release 3 ns after a clk edge can't meet a
# ck400 edge 1.25 or 2.5 ns after it. Both releases are bounded at 7 ns (the input budget and
# 4 ns of fanout), within the clk period. The ck400 registers are then out of reset before the
# first word marker on the next clk edge, which realigns the nibble phase. Until then every
# word is the idle one, whose nibbles are all equal, so a nibble picked out of phase sends
# nothing wrong. Their removal stays checked, because the rising edges of ck400 and clk coincide.
set dqs_reset [cells_of {u_rx.u_dqs_reset.*}]
set ck400_registers [all_registers -clock ck400]
if {![llength $ck400_registers]} { error "byte_logic.sdc: no register is clocked by ck400" }
set_max_delay 7.0 -ignore_clock_latency -from [get_ports rst_n] -to $dqs_reset ;# release into dqs
set_false_path -hold -from [get_ports rst_n] -to $dqs_reset ;# release into dqs, no removal
set_max_delay 7.0 -ignore_clock_latency -from [get_ports rst_n] -to $ck400_registers ;# release into ck400
