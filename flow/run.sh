#!/usr/bin/env bash
# Stock ORFS flow on the SAR logic, then its routing violations and worst slack
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
cores=${FLOW_CORES:-2}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS in $FLOW_HOME" >&2; exit 1; }
for tool in yosys openroad klayout make python3; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done

# a fresh folder: a stale result must never be read as this run's
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

orfs() {
  make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" KAUDET_ROOT="$root" \
    NUM_CORES="$cores" "$@"
}
# the flow's own value of a variable, for the report
orfs_value() {
  orfs -s "print-$1" | sed -n "s/^$1: //p"
}

# finish, not lvs: make lvs fails as installed
orfs finish > "$work/flow.log" 2>&1 || {
  echo "flow: ORFS stopped, last lines of $work/flow.log:" >&2
  tail -n 30 "$work/flow.log" >&2
  exit 1
}
corners=$(orfs_value CORNERS)
slow_libs=$(orfs_value SLOW_LIB_FILES)
fast_libs=$(orfs_value FAST_LIB_FILES)
if [ "$corners" != "slow fast" ] || [ -z "$slow_libs" ] || [ -z "$fast_libs" ]; then
  echo "flow: corners or Liberty files not read from the flow" >&2
  exit 1
fi

results="$work/results/ihp-sg13g2/kaudet_sar/base"
logs="$work/logs/ihp-sg13g2/kaudet_sar/base"
RESULTS_DIR="$results" CORNERS="$corners" SLOW_LIB_FILES="$slow_libs" FAST_LIB_FILES="$fast_libs" \
  openroad -exit -no_init -threads "$cores" "$root/flow/report.tcl" > "$work/report.log" 2>&1 || {
  echo "flow: the final report stopped, see $work/report.log" >&2
  tail -n 20 "$work/report.log" >&2
  exit 1
}
echo "flow: $(( $(date +%s) - start )) s"
python3 "$root/flow/flow_figures.py" "$logs/5_2_route.json" "$work/report.log"
