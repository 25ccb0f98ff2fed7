#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
platform=${FLOW_PLATFORM:-ihp-sg13g2}
work=$root/build/flow
design=$platform/rs_control/base
results=$work/results/$design
reports=$work/reports/$design
platform_dir=${FLOW_HOME:?FLOW_HOME is not set}/platforms/$platform

cell_models=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
gates=$work/gates

if [ ! -d "$platform_dir" ]; then
  echo "flow: no platform $platform in $FLOW_HOME/platforms" >&2
  exit 1
fi
for model in sg13g2_stdcell.v sg13g2_udp.v; do
  if [ ! -f "$cell_models/$model" ]; then
    echo "flow: no cell model $cell_models/$model" >&2
    exit 1
  fi
done

rm -rf "$work"
mkdir -p "$work"

# stock flow, two cores
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PLATFORM="$platform" \
    WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see build/flow/flow.log" >&2
  exit 1
fi

# sign-off timing, then the netlist and its delays for the gate-level run,
# one Liberty corner a session
mkdir -p "$gates"
for corner in slow fast; do
  if [ "$corner" = slow ]; then
    liberty=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib
  else
    liberty=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
  fi
  export TECH_LEF=$platform_dir/lef/sg13g2_tech.lef SC_LEF=$platform_dir/lef/sg13g2_stdcell.lef \
    LIBERTY=$liberty RESULTS=$results SDC=$root/flow/rs_control.sdc
  REPORT_SETUP=$reports/signoff_setup_$corner.rpt REPORT_HOLD=$reports/signoff_hold_$corner.rpt \
    openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
      echo "flow: timing at the $corner corner failed, see build/flow/sta_$corner.log" >&2
      exit 1
    }
  GATES_VERILOG=$gates/rs_control.v GATES_SDF=$gates/$corner.sdf \
    openroad -exit -no_init -threads 1 "$root/flow/sdf.tcl" > "$gates/sdf_$corner.log" 2>&1 || {
      echo "flow: no SDF at the $corner corner, see build/flow/gates/sdf_$corner.log" >&2
      exit 1
    }
done

figures=$(python3 "$root/flow/figures.py" \
  --route "$work/logs/$design/5_2_route.json" \
  --setup-slow "$reports/signoff_setup_slow.rpt" --hold-slow "$reports/signoff_hold_slow.rpt" \
  --setup-fast "$reports/signoff_setup_fast.rpt" --hold-fast "$reports/signoff_hold_fast.rpt")

# gate-level run of the routed netlist in Icarus, one SDF a corner
python3 "$root/flow/gates.py" netlist "$results/6_final.v" "$gates/rs_control.v" > "$gates/netlist.txt"
python3 "$root/flow/gates.py" models "$cell_models/sg13g2_stdcell.v" "$gates/sg13g2_stdcell.v"
for corner in slow fast; do
  python3 "$root/flow/gates.py" sdf "$gates/$corner.sdf" "$gates/${corner}_icarus.sdf" \
    > "$gates/${corner}_contents.txt"
done

iverilog -g2012 -gspecify -ginterconnect -Tmax -s rs_control_gates_tb -o "$gates/rs_control_gates_tb.vvp" \
  "$root/tb/rs_control_gates_tb.sv" "$gates/rs_control.v" \
  "$gates/sg13g2_stdcell.v" "$cell_models/sg13g2_udp.v" > "$gates/compile.log" 2>&1 || {
    cat "$gates/compile.log" >&2
    echo "flow: the gate-level testbench did not compile" >&2
    exit 1
  }

runs=()
for corner in slow fast; do
  vvp -n "$gates/rs_control_gates_tb.vvp" +sdf="$gates/${corner}_icarus.sdf" -sdf-verbose \
    > "$gates/$corner.log" 2>&1 || {
      grep -v "SDF INFO" "$gates/$corner.log" | tail -n 20 >&2
      echo "flow: the gate-level run at the $corner corner failed, see build/flow/gates/$corner.log" >&2
      exit 1
    }
  runs+=(--run "$gates/${corner}_icarus.sdf" "$gates/$corner.log")
done
gate_figures=$(python3 "$root/flow/gates.py" figures --compile "$gates/compile.log" "${runs[@]}")

echo "$figures"
echo "$gate_figures"
