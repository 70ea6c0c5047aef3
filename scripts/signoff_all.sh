#!/usr/bin/env bash
# make signoff: `signoff run` on every configuration in signoff/, the drawn blocks' (kind analog)
# side by side with the whole macro's (kind models) on shared cores. Fails if any run ends in
# anything but SIGNOFF PASS or SIGNOFF OPEN; prints each run's verdict and time.
set -uo pipefail
mkdir -p build
ncores=$(nproc)
pids=()
names=()
for c in signoff/*.toml; do
  case $c in *.limits.toml) continue ;; esac
  name=$(basename "$c" .toml)
  kind=$(sed -n 's/^kind *= *"\(.*\)"/\1/p' "$c" "signoff/$name.limits.toml" 2>/dev/null | head -n 1)
  if [ "$kind" = "analog" ]; then jobs=2; else jobs=$ncores; fi
  (
    start=$(date +%s)
    signoff run -j "$jobs" --out "build/signoff/$name" "$c" > "build/$name.signoff.log" 2>&1
    echo "$(( $(date +%s) - start ))" > "build/$name.signoff.time"
  ) &
  pids+=("$!")
  names+=("$name")
  echo "signoff run $c (-j $jobs) started; log build/$name.signoff.log"
done
for p in "${pids[@]}"; do wait "$p"; done
rc=0
for name in "${names[@]}"; do
  echo "================ signoff/$name.toml ($(cat "build/$name.signoff.time" 2>/dev/null || echo '?') s)"
  cat "build/$name.signoff.log"
  last=$(tail -n 1 "build/$name.signoff.log")
  case "$last" in
    "SIGNOFF PASS"* | "SIGNOFF OPEN"*) ;;
    *) echo "signoff/$name.toml ended: $last"; rc=1 ;;
  esac
done
for name in "${names[@]}"; do
  echo "signoff/$name.toml: $(tail -n 1 "build/$name.signoff.log") in $(cat "build/$name.signoff.time" 2>/dev/null || echo '?') s"
done
exit $rc
