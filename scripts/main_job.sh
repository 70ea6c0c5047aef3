#!/usr/bin/env bash
# The main job (make main): the whole macro at tt waking, calibrating and deciding, with its
# progress while ngspice runs, then the report of the code found and every decision read.
set -euo pipefail
out=build/main
log=$out/spec/function/tt/run.log
echo "main job: the whole macro on transistors with the calibration logic in d_cosim, at tt:"
echo "  reset, wake-up, calibration and 24 decisions on +-1 and +-10 mV, then a second wake-up with"
echo "  the pattern negated; about 11 us simulated, 1 to 2 min on an idle core, longer on a loaded machine."
echo "  One progress line a simulated microsecond; the report follows the run."
rm -rf "$out"
mkdir -p build
signoff sim signoff/gustwake.toml function --corner tt --out "$out" > build/main.signoff.log 2>&1 &
pid=$!
start=$(date +%s)
shown=0
while kill -0 "$pid" 2>/dev/null; do
  if [ -f "$log" ]; then
    n=$(grep -c '^progress:' "$log" || true)
    if [ "$n" -gt "$shown" ]; then
      grep '^progress:' "$log" | tail -n "+$((shown + 1))" | sed "s/^/  [$(( $(date +%s) - start )) s] /"
      shown=$n
    fi
  fi
  sleep 2
done
if ! wait "$pid"; then
  cat build/main.signoff.log
  echo "main job: signoff sim failed"
  exit 1
fi
cat build/main.signoff.log
echo "main job: ngspice took $(( $(date +%s) - start )) s"
"${PYTHON:-python3}" scripts/main_report.py "$out/spec/function/tt/function_wave.txt" --vdd 1.8
