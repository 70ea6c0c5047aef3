#!/bin/sh
# Logic bench: the calibration logic's self-checking bench around the model (tb_logic, with the
# two-channel logic's bench tb_dual inside it) and its reset test (tb_reset, both tops), in
# Icarus. Shows both benches' output, whose figure lines are "failures = N" and
# "unknown_outputs = N". Exits non-zero when a compile or a run fails or a
# figure line is missing or repeated. Builds in $SIGNOFF_DIR when set, else in build/logic.
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out" || exit 1

status=0

# bench figure: compile, run, show, then look for exactly one "figure = N" line
bench() {
    name=$1
    figure=$2
    if ! iverilog -g2012 -I tests/logic -s "$name" -o "$out/$name.vvp" "tests/logic/$name.sv" \
            tests/logic/tb_dual.sv rtl/gustwake_cal.sv rtl/gustwake_cal_dual.sv \
            rtl/gustwake_cal_seq.sv rtl/gustwake_cal_engine.sv model/gustwake_model.sv \
            2> "$out/$name.compile.log"; then
        cat "$out/$name.compile.log" >&2
        echo "logic_bench: $name: compile failed" >&2
        return 1
    fi
    # Icarus reports constructs it leaves out as "sorry"; a bench built without them is void.
    if grep -qi "sorry" "$out/$name.compile.log"; then
        cat "$out/$name.compile.log" >&2
        echo "logic_bench: $name: Icarus left out part of the bench" >&2
        return 1
    fi
    cat "$out/$name.compile.log" >&2
    vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1
    rc=$?
    cat "$out/$name.log"
    if [ "$rc" -ne 0 ]; then
        echo "logic_bench: $name: vvp exited with $rc" >&2
        return 1
    fi
    n=$(grep -c "^$figure = [0-9][0-9]*\$" "$out/$name.log")
    if [ "$n" -ne 1 ]; then
        echo "logic_bench: $name: $n lines of the form '$figure = N', not 1" >&2
        return 1
    fi
    return 0
}

bench tb_logic failures || status=1
bench tb_reset unknown_outputs || status=1
exit $status
