#!/usr/bin/env bash
# The sinc3 decimator through the kit's stock OpenROAD flow (ORFS, ihp-sg13g2, 12.8 MHz),
# the kit's DRC deck of the flow (sg13g2_minimal) on the GDS, then its worst setup and hold
# slack at the slow and fast corners (5 % derate, the final SPEF) and its violations:
# detailed-route DRC, the GDS's DRC, antenna, unrouted nets, slew, capacitance, fanout.
#   flow/run.sh [WORK]   WORK defaults to $SIGNOFF_DIR/flow under signoff, else build/flow
# Prints name = value lines; exits non-zero when the flow or the report fails.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}}
work=$(realpath -m "${work:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set (the ORFS flow folder)}"
for tool in yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "error: missing tool: $tool" >&2; exit 1; }
done
rm -rf "$work"
mkdir -p "$work"
cd "$root"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" NUM_CORES=2 finish drc >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "error: the ORFS flow failed (log: $work/flow.log)" >&2
  exit 1
fi
echo "flow_wall_s = $(( $(date +%s) - start ))"
res=$work/results/ihp-sg13g2/sinc3/base
rep=$work/reports/ihp-sg13g2/sinc3/base
RESULTS=$res REPORTS=$rep PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 SDC=$res/6_final.sdc \
  openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" >"$work/report.log" 2>&1 || {
  tail -n 30 "$work/report.log" >&2
  echo "error: the timing report failed (log: $work/report.log)" >&2
  exit 1
}
grep -E '^[a-z_0-9]+ = ' "$work/report.log"
