#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
platform=${FLOW_PLATFORM:-ihp-sg13g2}
work=$root/build/flow
design=$platform/rs_control/base
results=$work/results/$design
reports=$work/reports/$design
platform_dir=${FLOW_HOME:?FLOW_HOME is not set}/platforms/$platform

if [ ! -d "$platform_dir" ]; then
  echo "flow: no platform $platform in $FLOW_HOME/platforms" >&2
  exit 1
fi

rm -rf "$work"
mkdir -p "$work"

# stock flow, two cores
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PLATFORM="$platform" \
    WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see build/flow/flow.log" >&2
  exit 1
fi

# sign-off timing, one Liberty corner a session
for corner in slow fast; do
  if [ "$corner" = slow ]; then
    liberty=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib
  else
    liberty=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
  fi
  TECH_LEF=$platform_dir/lef/sg13g2_tech.lef SC_LEF=$platform_dir/lef/sg13g2_stdcell.lef \
    LIBERTY=$liberty RESULTS=$results SDC=$root/flow/rs_control.sdc \
    REPORT_SETUP=$reports/signoff_setup_$corner.rpt REPORT_HOLD=$reports/signoff_hold_$corner.rpt \
    openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
      echo "flow: timing at the $corner corner failed, see build/flow/sta_$corner.log" >&2
      exit 1
    }
done

python3 "$root/flow/figures.py" \
  --route "$work/logs/$design/5_2_route.json" \
  --setup-slow "$reports/signoff_setup_slow.rpt" --hold-slow "$reports/signoff_hold_slow.rpt" \
  --setup-fast "$reports/signoff_setup_fast.rpt" --hold-fast "$reports/signoff_hold_fast.rpt"
