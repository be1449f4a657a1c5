#!/bin/bash
# correct through the kit's stock OpenROAD flow; prints slack at the slow and fast corners and the violations
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
# under sign-off the run folder holds the flow, otherwise build/flow
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-$root/build/flow}
results=$work/results/ihp-sg13g2/correct/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

# a stale database must never be timed
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
  > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log"; echo "flow failed: see $work/flow.log"; exit 1; }

for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib rc=1.11 ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib rc=0.89 ;;
  esac
  CORNER=$corner LIB=$lib RC_SCALE=$rc ODB=$results/6_final.odb SDC=$root/flow/correct.sdc \
    RCX_RULES=$platform/rcx_patterns.rules SPEF=$work/$corner.spef CHECK_SETUP=$work/check_setup_$corner.txt \
    openroad -no_init -no_splash -exit -threads 2 "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
    || { tail -n 30 "$work/timing_$corner.log"; echo "timing at $corner failed"; exit 1; }
  grep -E '^(setup|hold)_slack_ns = ' "$work/timing_$corner.log"
done

ODB=$results/6_final.odb openroad -no_init -no_splash -exit -threads 2 "$root/flow/violations.tcl" \
  > "$work/violations.log" 2>&1 || { tail -n 30 "$work/violations.log"; echo "violation count failed"; exit 1; }
grep '^violations = ' "$work/violations.log"
