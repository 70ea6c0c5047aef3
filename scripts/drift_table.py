"""The drift record (make drift): the calibrated threshold carried between the cold and the hot
corner, one row a seed, from the drift command benches' logs (scripts/drift.py).

Reads HOT_RUN/spec/drift_hot/HOT_sample_K/command.log (the cold corner's code carried to the hot one)
and COLD_RUN/spec/drift_cold/COLD_sample_K/command.log (the reverse) and writes a Markdown table with the worst
drift, its slope over the temperature step and the step after which a wake-up must calibrate
again to stay within the residual-offset limit.
Usage: python3 scripts/drift_table.py HOT_RUN COLD_RUN OUT.md --hot ss_hot --cold ss_cold --samples 4
       --dtemp 165 [--limit 0.5] [--note "..."]
"""
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from mismatch_table import RecordError, read_sample  # noqa: E402

FIGURES = ("code_carried", "residual_there_mv", "threshold_carried_mv", "drift_mv", "code_here",
           "residual_here_mv")


def summary(hot, cold, dtemp, limit):
    """Worst |drift| and |threshold carried| over both directions, the slope (uV/C) and the
    temperature step after which the worst calibrated residual plus the drift reaches limit."""
    rows = hot + cold
    drift = max(abs(r["drift_mv"]) for r in rows)
    carried = max(abs(r["threshold_carried_mv"]) for r in rows)
    residual = max(max(abs(r["residual_there_mv"]), r["residual_here_mv"]) for r in rows)
    slope_uv = 1e3 * drift / dtemp
    step = (limit - residual) / (drift / dtemp) if drift > 0 else float("inf")
    code = max(abs(int(r["code_carried"])) for r in rows)
    return {"drift_mv": drift, "carried_mv": carried, "residual_mv": residual,
            "slope_uv_per_c": slope_uv, "recal_step_c": step, "code_max": code}


def table(hot_run, cold_run, hot, cold, samples, dtemp, limit, note=""):
    rh = [read_sample(os.path.join(hot_run, "spec", "drift_hot", f"{hot}_sample_{k}", "command.log"), FIGURES)
          for k in range(1, samples + 1)]
    rc = [read_sample(os.path.join(cold_run, "spec", "drift_cold", f"{cold}_sample_{k}", "command.log"), FIGURES)
          for k in range(1, samples + 1)]
    s = summary(rh, rc, dtemp, limit)
    lines = ["# Drift record: the calibrated threshold carried across temperature", ""]
    lines += [note, ""] if note else []
    lines += [f"| seed | code at {cold} | code at {hot} | threshold at {cold}, calibrated there (mV) | "
              f"at {hot} with that code (mV) | drift (mV) | threshold at {hot}, calibrated there (mV) | "
              f"at {cold} with that code (mV) | drift (mV) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for k in range(samples):
        h, c = rh[k], rc[k]
        lines.append(f"| {k + 1} | {int(h['code_carried']):+d} | {int(c['code_carried']):+d} | "
                     f"{h['residual_there_mv']:+.3f} | {h['threshold_carried_mv']:+.3f} | {h['drift_mv']:+.3f} | "
                     f"{c['residual_there_mv']:+.3f} | {c['threshold_carried_mv']:+.3f} | {c['drift_mv']:+.3f} |")
    lines += ["", f"Largest |drift| over {dtemp:g} C: {s['drift_mv']:.3f} mV ({s['slope_uv_per_c']:.2f} uV/C); "
              f"largest |threshold| with a carried code: {s['carried_mv']:.3f} mV; largest calibrated "
              f"residual: {s['residual_mv']:.3f} mV. For codes up to {s['code_max']} in magnitude (these "
              f"seeds), with that residual and that slope, the threshold stays within {limit:g} mV for a "
              f"die temperature change of up to {s['recal_step_c']:.0f} C after a calibration."]
    return "\n".join(lines) + "\n"


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("hot_run")
    ap.add_argument("cold_run")
    ap.add_argument("out")
    ap.add_argument("--hot", default="ss_hot")
    ap.add_argument("--cold", default="ss_cold")
    ap.add_argument("--samples", type=int, default=4)
    ap.add_argument("--dtemp", type=float, default=165.0)
    ap.add_argument("--limit", type=float, default=0.5)
    ap.add_argument("--note", default="")
    a = ap.parse_args(argv[1:])
    try:
        text = table(a.hot_run, a.cold_run, a.hot, a.cold, a.samples, a.dtemp, a.limit, a.note)
    except RecordError as e:
        print(f"drift_table: {e}", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write(text)
    print(a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
