#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")"
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
openroad="$(command -v openroad)" || { echo "flow: no openroad on PATH" >&2; exit 1; }
yosys="$(command -v yosys)" || { echo "flow: no yosys on PATH" >&2; exit 1; }

platform="$FLOW_HOME/platforms/ihp-sg13g2"
results="$work/results/ihp-sg13g2/natsym_wake/base"
reports="$work/reports/ihp-sg13g2/natsym_wake/base"
logs="$work/logs/ihp-sg13g2/natsym_wake/base"

# Tool output goes to logs in the work folder, because stdout carries only the
# figures.
logged() {
  local name="$1"
  shift
  if ! "$@" >"$work/$name.log" 2>&1; then
    tail -n 40 "$work/$name.log" >&2
    echo "flow: $name failed, see $work/$name.log" >&2
    exit 1
  fi
}

# fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/runtime" "$work/state"
mkdir -p "$work/runtime" "$work/state"
chmod 700 "$work/runtime"

# Yosys keeps a history and Qt a runtime folder under HOME, so both are moved
# into the work folder.
export XDG_RUNTIME_DIR="$work/runtime" XDG_STATE_HOME="$work/state"
cd "$work"

# synthesis to 6_final
logged orfs make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
  OPENROAD_EXE="$openroad" YOSYS_EXE="$yosys" finish

# routed timing, one corner per session
for corner in slow fast; do
  case $corner in
    slow) liberty="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) liberty="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  FLOW_RESULTS="$results" FLOW_LIBERTY="$liberty" FLOW_SDC="$root/flow/natsym_wake.sdc" \
    logged "sta_$corner" "$openroad" -exit -no_init -threads 1 "$root/flow/sta.tcl"
done

python3 "$root/flow/flow_figures.py" \
  --timing slow="$work/sta_slow.log" --timing fast="$work/sta_fast.log" \
  --route-report "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
