#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must be set}"
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work="$SIGNOFF_DIR/flow"
else
  work="$root/build/flow"
fi
rm -rf "$work"
mkdir -p "$work"

# stock flow, synthesis to final report
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/sequencer/config.mk" \
  WORK_HOME="$work" NUM_CORES=1 finish > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
}

# routed timing, one corner a session
results="$work/results/ihp-sg13g2/wake_sequencer/base"
lib="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
declare -A liberty=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)
# the extraction rules are nominal, so the slow corner takes 11% more R and C and the fast one 11% less
declare -A rc_scale=([slow]=1.11 [fast]=0.89)
for corner in slow fast; do
  FLOW_CORNER="$corner" FLOW_LIBERTY="$lib/${liberty[$corner]}" FLOW_RC_SCALE="${rc_scale[$corner]}" \
  FLOW_ODB="$results/6_final.odb" FLOW_SDC="$root/flow/sequencer/constraint.sdc" \
  FLOW_RCX_RULES="$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules" FLOW_SPEF="$work/final_$corner.spef" \
    openroad -no_init -no_splash -threads 1 -exit "$root/scripts/flow_timing.tcl" \
    > "$work/timing_$corner.rpt" 2>&1 || {
    echo "timing at $corner failed, see $work/timing_$corner.rpt" >&2
    exit 1
  }
done

python3 "$root/scripts/flow_figures.py" \
  --route "$work/logs/ihp-sg13g2/wake_sequencer/base/5_2_route.log" \
  "$work/timing_slow.rpt" "$work/timing_fast.rpt"
