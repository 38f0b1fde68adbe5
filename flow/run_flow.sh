#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-${1:?usage: run_flow.sh WORK_FOLDER}}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for file in "$lib/sky130_fd_sc_hd__ss_100C_1v60.lib" "$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"; do
  [ -f "$file" ] || { echo "run_flow: missing Liberty $file" >&2; exit 1; }
done

cores=$(nproc)
export NUM_CORES=$(( cores < 2 ? cores : 2 ))
export CAVSD2_ROOT=$root
export WORK_HOME=$work/orfs
export FLOW_VARIANT=base

# FLOW
rm -rf "$WORK_HOME"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" >"$work/orfs.log" 2>&1 || {
  tail -n 30 "$work/orfs.log" >&2
  echo "run_flow: the ORFS flow failed, see $work/orfs.log" >&2
  exit 1
}

# REPORTS
results=$WORK_HOME/results/sky130hd/cavsd2_cal/base
reports=$WORK_HOME/reports/sky130hd/cavsd2_cal/base
export RESULTS_DIR=$results
export RCX_RULES=$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules
export REPORT_FILE=$work/signoff_timing.txt
rm -f "$REPORT_FILE"
for corner in slow fast; do
  if [ "$corner" = slow ]; then
    export CORNER_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib
  else
    export CORNER_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
  fi
  export CORNER=$corner
  openroad -no_init -no_splash -exit "$root/flow/report.tcl" >"$work/report_$corner.log" 2>&1 || {
    tail -n 30 "$work/report_$corner.log" >&2
    echo "run_flow: the timing report at $corner failed, see $work/report_$corner.log" >&2
    exit 1
  }
done

cd "$root"
python3 -m measure.flow "$REPORT_FILE" "$reports/5_route_drc.rpt"
# CPU time of the flow's tools (up to NUM_CORES at a time), for the CPU table.
times >"$work/times.txt"
awk 'NR == 2 { split($1, u, "m"); split($2, s, "m"); printf "cpu_seconds = %.4g\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' "$work/times.txt"
