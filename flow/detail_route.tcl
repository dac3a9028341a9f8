# Detailed routing: two full passes, then repair where the violations are
# A full pass of the detailed router over byte_logic costs 11 to 14 CPU-minutes here, and the
# stock schedule makes three before it turns to the violations (2477, 347 and 188 left after each).
# We keep the stock schedule but leave out its third full pass, so the repair steps start from the
# 347 violations of the second and rip up only the nets at a violation. Repair straight after the
# first pass cost more than a full pass, and its routes failed the antenna rule on one net.

# size offset maze_end_iter drc_cost marker_cost fixed_shape_cost marker_decay ripup follow_guide
# ripup: 0 at a violation, 1 every net, 2 near a violation
set steps {
  {7  0  3   8   0   8 0.950 1 1}
  {7 -2  3   8   8   8 0.950 1 1}
  {7  0  8   8  32  16 0.950 0 0}
  {7 -1  8   8  32  16 0.950 0 0}
  {7 -2  8   8  32  16 0.950 0 0}
  {7 -3  8   8  32  16 0.950 0 0}
  {7 -4  8   8  32  16 0.950 0 0}
  {7 -5  8   8  32  16 0.950 0 0}
  {7 -6  8   8  32  16 0.950 0 0}
  {7  0  8  16  32  24 0.950 0 0}
  {7 -1  8  16  32  24 0.950 0 0}
  {7 -2  8  16  32  24 0.950 0 0}
  {7 -3  8  16  32  24 0.950 0 0}
  {7 -4  8  16  32  24 0.950 0 0}
  {7 -5  8  16  32  32 0.950 0 0}
  {7 -6  8  16  32  32 0.950 0 0}
  {7 -3  8   8  32  32 0.950 1 0}
  {7  0  8  32  32  32 0.950 0 0}
  {7 -1  8  32  32  32 0.950 0 0}
  {7 -2  8  32  32  80 0.950 0 0}
  {7 -3  8  32  32  80 0.950 0 0}
  {7 -4  8  32  32  80 0.950 0 0}
  {7 -5  8   8  32  80 0.950 2 0}
  {7 -6  8  32  32  80 0.950 0 0}
  {5 -2  8   8  32  80 0.950 1 0}
  {7  0  8  64  64  80 0.950 0 0}
  {7 -1  8  64  64  80 0.950 0 0}
  {7 -2  8  64  64  80 0.950 0 0}
  {7 -3  8  64  64  80 0.950 0 0}
  {7 -4  8   8  32 400 0.950 2 0}
  {7 -5  8  64  64 400 0.950 0 0}
  {7 -6  8  64  64 400 0.950 0 0}
  {3 -1  8   8  32 400 0.950 1 0}
  {7  0  8 128 128 400 0.950 0 0}
  {7 -1  8 128 128 400 0.950 0 0}
  {7 -2  8 128 128 400 0.950 0 0}
  {7 -3  8   8  32 400 0.950 2 0}
  {7 -4  8 128 128 400 0.950 0 0}
  {7 -5  8 128 128 400 0.950 0 0}
  {7 -6  8 128 128 800 0.990 0 0}
  {3 -2  8   8  32 800 0.990 1 0}
  {7  0 16 128 128 800 0.990 0 0}
  {7 -1 16 128 128 800 0.990 0 0}
  {7 -2 16   8  32 800 0.990 2 0}
  {7 -3 16 128 128 800 0.990 0 0}
  {7 -4 16 128 128 800 0.990 0 0}
  {7 -5 16 128 128 800 0.990 0 0}
  {7 -6 16 128 128 800 0.990 0 0}
  {3  0  8   8  32 800 0.990 1 0}
  {7  0 32 256 256 800 0.999 0 0}
  {7 -1 32   8  32 800 0.999 2 0}
  {7 -2 32 256 256 800 0.999 0 0}
  {7 -3 32 256 256 800 0.999 0 0}
  {7 -4 32 256 256 800 0.999 0 0}
  {7 -5 32 256 256 800 0.999 0 0}
  {7 -6 32 256 256 800 0.999 0 0}
  {3 -1  8   8  32 800 0.999 1 0}
  {7  0 64   8  32 800 0.999 2 0}
  {7 -1 64 512 512 800 0.999 0 0}
  {7 -2 64 512 512 800 0.999 0 0}
  {7 -3 64 512 512 800 0.999 0 0}
  {7 -4 64 512 512 800 0.999 0 0}
  {7 -5 64 512 512 800 0.999 0 0}
  {7 -6 64 512 512 800 0.999 0 0}
}

foreach step $steps {
  drt::step_dr {*}$step
  if {[drt::detailed_route_num_drvs] == 0} break
}
drt::step_end

# antennas, as the stock script repairs them
set route_arguments [list -output_drc $::env(REPORTS_DIR)/5_route_drc.rpt \
  -output_maze $::env(RESULTS_DIR)/maze.log -verbose 1]
if {[repair_antennas]} {
  detailed_route {*}$route_arguments
}
set rounds 1
while {[check_antennas] && $rounds < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
  repair_antennas
  detailed_route {*}$route_arguments
  incr rounds
}
