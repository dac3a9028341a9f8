#!/usr/bin/env bash
# OpenROAD flow of the byte logic, then its final timing at each corner
set -euo pipefail

work=${1:?usage: flow/run.sh WORK_HOME}
here=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
threads=${FLOW_THREADS:-4}
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
time_format='Elapsed time: %E[h:]min:sec. CPU time: user %U sys %S (%P). Peak memory: %MKB.'

mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/timing_*

# place and route, two corners repaired
# The flow stops at the final report, which writes 6_final.odb: the corner sessions read nothing
# that the GDS merge makes.
final=$work/logs/ihp-sg13g2/byte_logic/base/6_report.log
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
        NUM_CORES="$threads" "$final" > "$work/orfs.log" 2>&1; then
    tail -n 40 "$work/orfs.log" >&2
    echo "flow/run.sh: the OpenROAD flow failed, see $work/orfs.log" >&2
    exit 1
fi

# sign-off timing, one corner a session
results=$work/results/ihp-sg13g2/byte_logic/base
for entry in slow:sg13g2_stdcell_slow_1p08V_125C.lib:1.11 fast:sg13g2_stdcell_fast_1p32V_m40C.lib:0.89; do
    IFS=: read -r corner liberty scale <<< "$entry"
    if ! FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIB=$lib/$liberty \
            FLOW_SDC=$here/byte_logic.sdc FLOW_RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules \
            FLOW_RC_SCALE=$scale FLOW_REPORT=$work/timing_$corner.rpt \
            /usr/bin/time -o "$work/timing_$corner.time" -f "$time_format" \
            openroad -no_init -no_splash -threads "$threads" -exit "$here/corner_timing.tcl" \
            > "$work/timing_$corner.log" 2>&1; then
        tail -n 40 "$work/timing_$corner.log" >&2
        echo "flow/run.sh: timing at the $corner corner failed, see $work/timing_$corner.log" >&2
        exit 1
    fi
done
