"""The mismatch record (make mismatch): one table row per seed of a calib run over many seeds.

Reads raw_offset_mv, residual_offset_mv and trim_code from each sample's run.log under
RUN/spec/BENCH/CORNER_sample_K/ (BENCH calib unless --bench names a variant of it; CORNER may be
a corner with a swept parameter, as signoff names its folder: ss_hot_ioff_20u) and writes a
Markdown table with a summary per corner.
Usage: python3 scripts/mismatch_table.py RUN_FOLDER OUT.md --corners ff_hot,ss_hot --samples 32
       [--bench calib] [--title "..."] [--note "..."]
"""
import argparse
import math
import os
import re
import sys

FIGURES = ("raw_offset_mv", "residual_offset_mv", "trim_code")
LINE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


class RecordError(Exception):
    pass


def read_sample(log, figures=FIGURES):
    """The figures of one sample's run log (by default the calib bench's three); a figure
    missing, repeated or not a number fails."""
    try:
        with open(log) as f:
            text = f.read()
    except OSError as e:
        raise RecordError(f"{log}: {e.strerror}") from None
    out = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if m and m.group(1) in figures:
            if m.group(1) in out:
                raise RecordError(f"{log}: {m.group(1)} printed twice")
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise RecordError(f"{log}: {m.group(1)} is not a number: {m.group(2)}") from None
    missing = [k for k in figures if k not in out]
    if missing:
        raise RecordError(f"{log}: no {', '.join(missing)}")
    return out


def summary(rows):
    """Mean and sigma (n - 1) of the raw offset, the worst residual and its seed, and the
    counts within 0.5 and 0.25 mV."""
    raw = [r["raw_offset_mv"] for r in rows]
    n = len(raw)
    mean = sum(raw) / n
    sigma = math.sqrt(sum((x - mean) ** 2 for x in raw) / (n - 1)) if n > 1 else float("nan")
    worst = max(range(n), key=lambda i: rows[i]["residual_offset_mv"])
    res = [r["residual_offset_mv"] for r in rows]
    return {"n": n, "raw_mean": mean, "raw_sigma": sigma, "worst_res": res[worst],
            "worst_seed": worst + 1, "within_05": sum(x <= 0.5 for x in res),
            "within_025": sum(x <= 0.25 for x in res)}


def table(run, corners, samples, title, note="", bench="calib"):
    lines = [f"# {title}", ""] + ([note, ""] if note else [])
    sums = {}
    per = {}
    for c in corners:
        per[c] = [read_sample(os.path.join(run, "spec", bench, f"{c}_sample_{k}", "run.log"))
                  for k in range(1, samples + 1)]
        sums[c] = summary(per[c])
    lines += ["| corner | seeds | raw offset mean (mV) | raw offset sigma (mV) | worst residual (mV), seed | within 0.5 mV | within 0.25 mV |",
              "|---|---|---|---|---|---|---|"]
    for c in corners:
        s = sums[c]
        lines.append(f"| {c} | {s['n']} | {s['raw_mean']:+.3f} | {s['raw_sigma']:.3f} | "
                     f"{s['worst_res']:.3f}, {s['worst_seed']} | {s['within_05']} | {s['within_025']} |")
    lines += ["", "| seed | " + " | ".join(f"{c} raw (mV) | {c} residual (mV) | {c} code" for c in corners) + " |",
              "|---" * (1 + 3 * len(corners)) + "|"]
    for k in range(samples):
        cells = []
        for c in corners:
            r = per[c][k]
            cells += [f"{r['raw_offset_mv']:+.3f}", f"{r['residual_offset_mv']:.3f}", f"{int(r['trim_code']):+d}"]
        lines.append(f"| {k + 1} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("run")
    ap.add_argument("out")
    ap.add_argument("--corners", default="ff_hot,ss_hot")
    ap.add_argument("--samples", type=int, default=32)
    ap.add_argument("--bench", default="calib")
    ap.add_argument("--title", default="Mismatch record: calib bench over many seeds")
    ap.add_argument("--note", default="")
    a = ap.parse_args(argv[1:])
    try:
        text = table(a.run, a.corners.split(","), a.samples, a.title, a.note, a.bench)
    except RecordError as e:
        print(f"mismatch_table: {e}", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write(text)
    print(a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
