#!/usr/bin/env bash
# Both logic tops through the stock OpenROAD flow (sky130hd) to the final report, one after the
# other, each with its own config and work folder: gustwake_cal (flow/config.mk) and
# gustwake_cal_dual (flow/config_dual.mk). Prints, over both tops, the worst setup and hold slack
# over the slow and fast corners (the flow's final report, 5 % derate from the constraints) and
# the sum of the detailed router's violations; then each top's own figures:
#   setup_slack_ns, hold_slack_ns, route_violations          both tops
#   cal_setup_slack_ns, cal_hold_slack_ns, cal_route_violations, cal_instances
#   dual_setup_slack_ns, dual_hold_slack_ns, dual_route_violations, dual_instances
#
#   scripts/flow.sh [WORK]   WORK: default $SIGNOFF_DIR/flow under signoff, else build/flow;
#                            the tops run in WORK/gustwake_cal and WORK/gustwake_cal_dual
#
# Exits non-zero if either flow fails or a figure can't be read. 2 cores.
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

# metric FILE KEY: a number, or failure
metric() {
  jq -e --arg k "$2" '.[$k] | numbers' "$1" || { echo "flow.sh: no number $2 in $1" >&2; return 1; }
}

# run_top DESIGN CONFIG PREFIX: the flow, then PREFIX_setup, PREFIX_hold, PREFIX_viol, PREFIX_inst
run_top() {
  local design=$1 config=$2 prefix=$3
  local w=$work/$design
  mkdir -p "$w"
  # A fresh run: the flow's make can't see a changed config
  rm -rf "$w/logs" "$w/objects" "$w/reports" "$w/results"
  local log=$w/flow.log
  echo "flow.sh: $design, stock flow in $w, log $log" >&2
  if ! make -C "$flow_home" DESIGN_CONFIG="$root/$config" WORK_HOME="$w" NUM_CORES=2 \
       finish > "$log" 2>&1; then
    tail -n 30 "$log" >&2
    echo "flow.sh: the flow of $design failed (log $log)" >&2
    exit 1
  fi
  local logs=$w/logs/sky130hd/$design/base
  local drc_rpt=$w/reports/sky130hd/$design/base/5_route_drc.rpt
  local setup hold viol inst listed
  setup=$(metric "$logs/6_report.json" finish__timing__setup__ws)
  hold=$(metric "$logs/6_report.json" finish__timing__hold__ws)
  viol=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
  inst=$(metric "$logs/6_report.json" finish__design__instance__count)
  # Hazard: the metric and the router's last report must agree
  [ -f "$drc_rpt" ] || { echo "flow.sh: $drc_rpt missing" >&2; exit 1; }
  listed=$(grep -c '^ *violation type' "$drc_rpt" || true)
  [ "$listed" -eq "$viol" ] || {
    echo "flow.sh: $design: $viol violations in metrics, $listed in $drc_rpt" >&2; exit 1; }
  printf -v "${prefix}_setup" '%s' "$setup"
  printf -v "${prefix}_hold" '%s' "$hold"
  printf -v "${prefix}_viol" '%s' "$viol"
  printf -v "${prefix}_inst" '%s' "$inst"
}

run_top gustwake_cal flow/config.mk cal
run_top gustwake_cal_dual flow/config_dual.mk dual

# worse of the two tops; violations summed
worse() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }

printf 'setup_slack_ns = %.4f\n' "$(worse "$cal_setup" "$dual_setup")"
printf 'hold_slack_ns = %.4f\n' "$(worse "$cal_hold" "$dual_hold")"
printf 'route_violations = %d\n' "$((cal_viol + dual_viol))"
printf 'cal_setup_slack_ns = %.4f\n' "$cal_setup"
printf 'cal_hold_slack_ns = %.4f\n' "$cal_hold"
printf 'cal_route_violations = %d\n' "$cal_viol"
printf 'cal_instances = %d\n' "$cal_inst"
printf 'dual_setup_slack_ns = %.4f\n' "$dual_setup"
printf 'dual_hold_slack_ns = %.4f\n' "$dual_hold"
printf 'dual_route_violations = %d\n' "$dual_viol"
printf 'dual_instances = %d\n' "$dual_inst"
