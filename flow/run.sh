#!/usr/bin/env bash
# trim_sar flow and routed checks
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/trim_sar/base
reports=$work/reports/sky130hd/trim_sar/base
logs=$work/logs/sky130hd/trim_sar/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Give Yosys's abc a short temporary folder: it hangs under a long TMPDIR.
scratch=$(mktemp -d /tmp/trim_sar.XXXXXX)
trap 'rm -rf "$scratch"' EXIT
export TMPDIR=$scratch

# clear the last run
rm -rf "$work"/{logs,objects,reports,results}/sky130hd/trim_sar
mkdir -p "$work"

# run the stock flow to the finished block
echo "flow: synthesis to 6_final.gds, log in $work/flow.log" >&2
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: failed" >&2
  exit 1
fi
for file in 6_final.odb 6_final.gds 6_final.spef; do
  test -s "$results/$file" || { echo "flow: $file missing" >&2; exit 1; }
done

# time each corner alone, then count layout faults
check() {
  echo "flow: checking $1" >&2
  CHECK_PART=$1 CHECK_LIB=${2:-} CHECK_RESULTS=$results CHECK_SDC=$root/flow/constraint.sdc \
    CHECK_REPORT=$reports/check_$1.rpt \
    openroad -no_init -threads 1 -exit "$root/flow/check.tcl" >"$logs/check_$1.log" 2>&1 ||
    { tail -n 20 "$logs/check_$1.log" >&2; echo "flow: $1 check failed" >&2; exit 1; }
}
check slow "$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"
check fast "$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"
check layout

# print the figures
python3 "$root/flow/report.py" --slow "$logs/check_slow.log" --fast "$logs/check_fast.log" \
  --layout "$logs/check_layout.log" --drc "$reports/5_route_drc.rpt" --metrics "$logs/5_2_route.json"
