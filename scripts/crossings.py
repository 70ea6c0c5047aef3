#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, outside CI.

    python3 scripts/crossings.py                 run, then write doc/crossings.md
    python3 scripts/crossings.py --record-only   rewrite doc/crossings.md from build/crossings.log

Runs `signoff sim crossings/gustwake_crossings.toml` (the whole macro's configuration with six
more corners) on the benches below at those corners, --jobs simulations at a time (2), into
build/crossings, and writes the record: a row per bench and figure, a column per crossing, then
the rows that signoff judged there, as it printed them. A run that printed no figure is void.
Exits non-zero when a run is void or signoff reports a row missed.
"""

import argparse
import datetime
import os
import re
import subprocess
import sys

from runstamp import commit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "crossings/gustwake_crossings.toml"
OUT = "build/crossings"
RECORD = "doc/crossings.md"
BENCHES = ["biasup", "biasloop", "switch", "preamp", "trim", "hystep", "latch"]
BLOCK = {"biasup": "bias", "biasloop": "bias", "switch": "input switches", "preamp": "preamp",
         "trim": "trim DAC", "hystep": "preamp and trim DAC", "latch": "latch"}
CORNERS = [
    ("ss_cold_hv", "ss, -40 C, 1.98 V, res/cap high"),
    ("ff_hot_lv", "ff, 125 C, 1.62 V, res/cap low"),
    ("ss_rclow_cold", "ss, -40 C, 1.62 V, res/cap low"),
    ("ss_rclow_hot", "ss, 125 C, 1.62 V, res/cap low"),
    ("ff_rchigh_cold", "ff, -40 C, 1.98 V, res/cap high"),
    ("ff_rchigh_hot", "ff, 125 C, 1.98 V, res/cap high"),
]
VOID = "__void__"
SUMMARY = re.compile(r"^(\w+) (\w+): (.*)$")
PAIR = re.compile(r"^(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
ROW = re.compile(r"^row (\w+), (met|missed|not measured|measured)\b")


def parse(text):
    """({(bench, corner): {figure: value}}, [row lines]) from signoff sim's output. A summary line
    whose every item is not 'name=number' is void; a line with some garbled items fails."""
    figs, rows = {}, []
    for line in text.splitlines():
        line = line.strip()
        if ROW.match(line):
            rows.append(line)
            continue
        m = SUMMARY.match(line)
        if not m or m.group(1) not in BENCHES:
            continue
        items = [i.strip() for i in m.group(3).split(",")]
        pairs = [PAIR.match(i) for i in items]
        if not any(pairs):
            figs[(m.group(1), m.group(2))] = {VOID: m.group(3).strip()}
        elif not all(pairs):
            raise ValueError(f"garbled figures: {line[:120]}")
        else:
            figs[(m.group(1), m.group(2))] = {p.group(1): float(p.group(2)) for p in pairs}
    return figs, rows


def fmt(x):
    return "0" if x == 0 else ("%.0f" % x if abs(x) >= 100 else "%.3g" % x)


def record(figs, rows, command, date):
    """The record's text and its list of void runs and missed rows."""
    bad = []
    lines = ["# gustwake: the blocks at the crossings", "",
             "Each block's shortest bench once at the crossings that the specification's ranges "
             f"allow, outside CI. Run: `{command}` on {date}, written by `python3 "
             "scripts/crossings.py`. The preamp and latch are extracted, the other blocks "
             "schematic.", "",
             "Crossings: " + "; ".join("%s (%s)" % c for c in CORNERS) + ". *void*: the run "
             "printed no figure.", ""]
    lines += ["| block | figure | " + " | ".join(c[0] for c in CORNERS) + " |",
              "|---" * (2 + len(CORNERS)) + "|"]
    for b in BENCHES:
        names = []
        for c, _ in CORNERS:
            f = figs.get((b, c))
            if f is None or VOID in f:
                bad.append(f"{b} at {c}: void" + (f" ({f[VOID][:100]})" if f else " (no output)"))
                continue
            names += [k for k in f if k not in names]
        for k in names:
            cells = []
            for c, _ in CORNERS:
                f = figs.get((b, c)) or {VOID: ""}
                cells.append("*void*" if VOID in f else fmt(f[k]) if k in f else "-")
            lines.append(f"| {BLOCK[b]} | {b}.{k} | " + " | ".join(cells) + " |")
    bad += [r for r in rows if not r.split(",")[1].strip().startswith(("met", "measured"))]
    lines += ["", "Rows judged at these crossings, as signoff printed them (signoff says \"on the "
              "schematic\" of a bench in which any block is simulated from its schematic):", ""]
    lines += [f"- {r}" for r in rows] or ["- none"]
    lines += ["", "Void runs and missed rows: " + ("none." if not bad else "; ".join(bad) + "."), ""]
    return "\n".join(lines), bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--record-only", action="store_true")
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args(argv)
    corners = ",".join(c[0] for c in CORNERS)
    cmd = ["signoff", "sim", CONFIG] + BENCHES + ["--corner", corners, "-j", str(args.jobs), "--out", OUT]
    log = os.path.join(ROOT, OUT + ".log")
    stamp = os.path.join(ROOT, OUT + ".commit")
    if args.record_only:
        if not os.path.isfile(log):
            sys.exit(f"crossings: no {log}; run without --record-only first")
        date = datetime.datetime.fromtimestamp(os.path.getmtime(log), datetime.timezone.utc)
    else:
        os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
        with open(stamp, "w") as f:
            f.write(commit() + "\n")
        r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        with open(log, "w") as f:
            f.write(r.stdout + r.stderr)
        date = datetime.datetime.now(datetime.timezone.utc)
    with open(log) as f:
        figs, rows = parse(f.read())
    try:
        with open(stamp) as f:
            at = f.read().strip()
    except OSError:
        at = "an unrecorded commit"
    text, bad = record(figs, rows, " ".join(cmd), date.strftime("%Y-%m-%d %H:%M UTC") + " at " + at)
    with open(os.path.join(ROOT, RECORD), "w") as f:
        f.write(text)
    print(f"crossings: {RECORD} written; " + ("no void run or missed row" if not bad else "; ".join(bad)))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
