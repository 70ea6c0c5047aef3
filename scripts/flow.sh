#!/usr/bin/env bash
# gustwake_cal through the stock OpenROAD flow (sky130hd, flow/config.mk) to the final report,
# then prints the worst setup and hold slack over the slow and fast corners (the flow's final
# report, 5 % derate from flow/constraint.sdc) and the detailed router's violations.
#
#   scripts/flow.sh [WORK]   WORK: default $SIGNOFF_DIR/flow under signoff, else build/flow
#
# Exits non-zero if the flow fails or a figure can't be read. 2 cores.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
command -v jq > /dev/null || { echo "flow.sh: jq not found" >&2; exit 1; }
flow_home=$(realpath -e "$FLOW_HOME") || { echo "flow.sh: no FLOW_HOME $FLOW_HOME" >&2; exit 1; }

if [ $# -ge 1 ]; then work=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then work=$SIGNOFF_DIR/flow
else work=build/flow
fi
work=$(realpath -m "$work")
case "$work/" in "$flow_home"/*) echo "flow.sh: $work is inside FLOW_HOME" >&2; exit 1 ;; esac
mkdir -p "$work"

# A fresh run: the flow's make can't see a changed config.mk
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

log=$work/flow.log
echo "flow.sh: stock flow in $work, log $log" >&2
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
     finish > "$log" 2>&1; then
  tail -n 30 "$log" >&2
  echo "flow.sh: the flow failed (log $log)" >&2
  exit 1
fi

logs=$work/logs/sky130hd/gustwake_cal/base
drc_rpt=$work/reports/sky130hd/gustwake_cal/base/5_route_drc.rpt

# metric FILE KEY: a number, or failure
metric() {
  jq -e --arg k "$2" '.[$k] | numbers' "$1" || { echo "flow.sh: no number $2 in $1" >&2; return 1; }
}

setup=$(metric "$logs/6_report.json" finish__timing__setup__ws)
hold=$(metric "$logs/6_report.json" finish__timing__hold__ws)
viol=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
# Hazard: the metric and the router's last report must agree
[ -f "$drc_rpt" ] || { echo "flow.sh: $drc_rpt missing" >&2; exit 1; }
listed=$(grep -c '^ *violation type' "$drc_rpt" || true)
[ "$listed" -eq "$viol" ] || { echo "flow.sh: $viol violations in metrics, $listed in $drc_rpt" >&2; exit 1; }

printf 'setup_slack_ns = %.4f\n' "$setup"
printf 'hold_slack_ns = %.4f\n' "$hold"
printf 'route_violations = %d\n' "$viol"
