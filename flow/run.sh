#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
stage=sky130hd/test_sequencer/base
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

export TMPDIR=/tmp
export PYTHONDONTWRITEBYTECODE=1

# FLOW
# Start clean because the stock Makefile does not rebuild when config.mk or the SDC changes.
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# FINAL SESSIONS
# Each corner has its own session, so that the port delays follow that corner's tree alone.
for corner in slow fast typical; do
  case $corner in
    slow) liberty=$library/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) liberty=$library/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    typical) liberty=$library/sky130_fd_sc_hd__tt_025C_1v80.lib ;;
  esac
  if ! FINAL_CORNER=$corner FINAL_LIBERTY=$liberty FINAL_RESULTS=$work/results/$stage \
      FINAL_SDC=$root/flow/test_sequencer.sdc \
      openroad -no_init -no_splash -exit -threads 1 "$root/flow/final.tcl" > "$work/final_$corner.log" 2>&1; then
    tail -n 20 "$work/final_$corner.log" >&2
    echo "final session at $corner failed, see $work/final_$corner.log" >&2
    exit 1
  fi
done

# FIGURES
python3 "$root/tools/flow_report.py" \
  --drc "$work/reports/$stage/5_route_drc.rpt" --route-log "$work/logs/$stage/5_2_route.log" \
  --slow "$work/final_slow.log" --fast "$work/final_fast.log" --typical "$work/final_typical.log"
