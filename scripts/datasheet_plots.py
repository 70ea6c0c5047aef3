#!/usr/bin/env python3
"""The datasheet's curves as small PNGs, from the run folders of `signoff sim` runs.

    python3 scripts/datasheet_plots.py trim  build/ds/trim  --out doc/plots/trim_transfer.png
    python3 scripts/datasheet_plots.py noise build/ds/preamp --out doc/plots/noise_density.png
    python3 scripts/datasheet_plots.py delay build/ds/mc    --out doc/plots/delay_overdrive.png
    python3 scripts/datasheet_plots.py yield build/ds/mc    --out doc/plots/yield_histogram.png

RUNS is the --out folder of the run; each corner's files are read from RUNS/spec/BENCH/CORNER/:
  trim   trim_shift.txt (benches/trim.sp): tcode, shift_mv for t = -63..+63
  noise  noise_density.txt (benches/preamp.sp): frequency, input-referred density in V/sqrt(Hz)
  delay  model_fit.txt (scripts/modelcheck.py): transistor and model delays at each overdrive
  yield  yield.txt (scripts/modelcheck.py): draw, offset_mv, code, residual_mv
and cells.spice, whose block headers say which blocks ran extracted and which schematic; the
title says so. A missing or garbled file, or a corner missing, ends the script non-zero.
"""
import argparse
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import modelfit  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
N_CODES = 127            # t = -63..+63
STEP_LIMIT_MV = 0.4      # trim step, specification
YIELD_BANDS_MV = (0.25, 0.5)
FIGSIZE = (6.5, 4.0)
DPI = 100
SHORT = {"gustwake_preamp": "preamp", "gustwake_latch": "latch", "gustwake_bias": "bias",
         "gustwake_trimdac": "trim DAC", "gustwake_inswitch": "input switch"}   # title order


class DataError(ValueError):
    """A run's file is missing, garbled or holds impossible values."""


def _read_lines(path):
    try:
        with open(path) as fh:
            return fh.read().splitlines()
    except OSError as e:
        raise DataError(f"{path}: cannot read: {e.strerror}")


def _numbers(path, n, line, count):
    try:
        vals = [float(x) for x in line.split()]
    except ValueError:
        raise DataError(f"{path}:{n}: not a row of numbers: {line.strip()[:60]!r}")
    if len(vals) != count:
        raise DataError(f"{path}:{n}: {len(vals)} numbers, expected {count}")
    if not all(math.isfinite(v) for v in vals):
        raise DataError(f"{path}:{n}: not finite: {line.strip()[:60]!r}")
    return vals


def _wrdata(path, names):
    """Rows of an ngspice wrdata file written with wr_vecnames: a header of `names`, then rows."""
    lines = [ln for ln in _read_lines(path) if ln.strip()]
    if not lines or lines[0].split() != list(names):
        raise DataError(f"{path}: header is not {' '.join(names)}")
    rows = [_numbers(path, n, ln, len(names)) for n, ln in enumerate(lines[1:], 2)]
    if not rows:
        raise DataError(f"{path}: no rows")
    return np.array(rows)


def read_trim_shift(path):
    """(codes, shift_mv) of every trim code t = -63..+63; the shift of code 0 is zero."""
    a = _wrdata(path, ("tcode", "shift_mv"))
    if len(a) != N_CODES:
        raise DataError(f"{path}: {len(a)} codes, expected {N_CODES}")
    codes = np.rint(a[:, 0]).astype(int)
    if np.any(np.abs(a[:, 0] - codes) > 1e-6) or list(codes) != list(range(-63, 64)):
        raise DataError(f"{path}: codes are not -63..+63 in order")
    if abs(a[63, 1]) > 1e-9:
        raise DataError(f"{path}: shift of code 0 is {a[63, 1]} mV, not 0")
    return codes, a[:, 1]


def read_noise_density(path):
    """(frequency_hz, density_v_per_rthz): the input-referred density against frequency."""
    a = _wrdata(path, ("frequency", "in_density"))
    if len(a) < 2:
        raise DataError(f"{path}: fewer than two frequencies")
    f, d = a[:, 0], a[:, 1]
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise DataError(f"{path}: frequency is not positive and increasing")
    if np.any(d <= 0):
        raise DataError(f"{path}: a density at or below zero")
    return f, d


def read_model_fit(path):
    """The transistors' and the model's delays: a dict of arrays level_mv, tr_up, tr_dn, md_up,
    md_dn (ns), and noise_uv."""
    lines = _read_lines(path)
    if not lines or not lines[0].startswith("# modelcheck at") \
            or not lines[0].rstrip().endswith("level_mv transistor_up_ns transistor_dn_ns"):
        raise DataError(f"{path}: not a model_fit.txt (first line)")
    sections = {"tr": [], "md": []}
    sec, noise = "tr", None
    for n, ln in enumerate(lines[1:], 2):
        if not ln.strip():
            continue
        if ln.startswith("# noise_uv"):
            parts = ln.split()
            try:
                noise = float(parts[2])
            except (IndexError, ValueError):
                raise DataError(f"{path}:{n}: garbled noise line: {ln.strip()[:60]!r}")
            continue
        if ln.startswith("#"):
            if ln.split()[1:] != ["level_mv", "model_up_ns", "model_dn_ns"] or sec != "tr":
                raise DataError(f"{path}:{n}: unexpected header: {ln.strip()[:60]!r}")
            sec = "md"
            continue
        sections[sec].append(_numbers(path, n, ln, 3))
    if noise is None or sec != "md":
        raise DataError(f"{path}: no noise line or no model section")
    tr, md = np.array(sections["tr"]), np.array(sections["md"])
    if len(tr) < 2 or tr.shape != md.shape or np.any(tr[:, 0] != md[:, 0]):
        raise DataError(f"{path}: transistor and model levels differ or are fewer than two")
    if np.any(tr[:, 0] <= 0) or np.any(np.diff(tr[:, 0]) <= 0):
        raise DataError(f"{path}: levels are not positive and increasing")
    if np.any(tr[:, 1:] <= 0) or np.any(md[:, 1:] <= 0):
        raise DataError(f"{path}: a delay at or below zero")
    return {"level_mv": tr[:, 0], "tr_up": tr[:, 1], "tr_dn": tr[:, 2],
            "md_up": md[:, 1], "md_dn": md[:, 2], "noise_uv": noise}


def read_yield(path):
    """Residuals (mV, signed) of the yield bench's draws."""
    text = "\n".join(_read_lines(path))
    try:
        return np.array(modelfit.read_yield(text))
    except ValueError as e:
        raise DataError(f"{path}: {e}")


def read_views(path):
    """Which blocks of the project ran extracted and which schematic, from a run's cells.spice
    (block headers "* NAME, extracted by Magic" or "* NAME"): (extracted, schematic), sorted."""
    lines = _read_lines(path)
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise DataError(f"{path}: not a cells file (first line)")
    ext, sch = [], []
    for ln in lines[1:]:
        if not ln.startswith("* gustwake_"):
            continue
        name, _, rest = ln[2:].partition(",")
        name = name.strip()
        if rest.strip() == "extracted by Magic":
            ext.append(name)
        elif not rest.strip():
            sch.append(name)
        else:
            raise DataError(f"{path}: unknown block header: {ln.strip()[:60]!r}")
    if not ext and not sch:
        raise DataError(f"{path}: no blocks of the project")
    return sorted(ext), sorted(sch)


def view_label(runs, bench, corners):
    """The title's marking, the same at every corner or the script fails."""
    views = {c: read_views(os.path.join(runs, "spec", bench, c, "cells.spice")) for c in corners}
    first = views[corners[0]]
    if any(v != first for v in views.values()):
        raise DataError(f"{runs}: blocks ran extracted at some corners and schematic at others")
    order = list(SHORT)
    parts = []
    for blocks, how in zip(first, ("extracted", "schematic")):
        if blocks:
            names = sorted(blocks, key=lambda b: (order.index(b) if b in order else len(order), b))
            parts.append(", ".join(SHORT.get(b, b) for b in names) + " " + how)
    return "; ".join(parts)


def run_file(runs, bench, corner, name):
    return os.path.join(runs, "spec", bench, corner, name)


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_trim(runs, corners, out):
    data = {c: read_trim_shift(run_file(runs, "trim", c, "trim_shift.txt")) for c in corners}
    view = view_label(runs, "trim", corners)
    plt = _pyplot()
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=FIGSIZE, sharex=True,
                                   gridspec_kw={"height_ratios": [3, 2]})
    worst = 0.0
    for c in corners:
        t, sh = data[c]
        ax1.plot(t, sh, lw=1.2, label=f"{c}: {sh[0]:+.1f} to {sh[-1]:+.1f} mV")
        step = np.diff(sh)
        worst = max(worst, np.max(np.abs(step)))
        ax2.plot(t[:-1] + 0.5, step, lw=0.9)
    ax1.axhline(0, color="0.6", lw=0.6)
    ax1.set_ylabel("threshold shift (mV)")
    ax1.legend(fontsize=7, loc="upper left")
    ax1.set_title(f"Trim transfer, DC, trim bench ({view})", fontsize=9)
    ax2.axhline(STEP_LIMIT_MV, color="k", ls="--", lw=0.8)
    ax2.text(-62, STEP_LIMIT_MV, f"step limit {STEP_LIMIT_MV} mV", fontsize=7, va="bottom")
    ax2.set_ylim(0, STEP_LIMIT_MV * 1.25)
    ax2.set_ylabel("step (mV)")
    ax2.set_xlabel(f"trim code t (step: shift(t+1) - shift(t), worst {worst:.3f} mV)")
    ax2.set_xlim(-64, 64)
    for ax in (ax1, ax2):
        ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)


def plot_noise(runs, corners, out):
    data = {c: read_noise_density(run_file(runs, "preamp", c, "noise_density.txt"))
            for c in corners}
    view = view_label(runs, "preamp", corners)
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for c in corners:
        f, d = data[c]
        at1m = np.interp(6.0, np.log10(f), d) * 1e9
        ax.loglog(f, d * 1e9, lw=1.2, label=f"{c}: {d[0] * 1e9:.0f} at 1 kHz, "
                                              f"{at1m:.1f} at 1 MHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (nV/sqrt(Hz))")
    ax.set_title(f"Input-referred noise: output density over the 1 kHz gain, full trim code\n"
                 f"(preamp bench; {view})", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)


def plot_delay(runs, corners, out):
    data = {c: read_model_fit(run_file(runs, "modelcheck", c, "model_fit.txt")) for c in corners}
    view = view_label(runs, "modelcheck", corners)
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for i, c in enumerate(corners):
        d, col = data[c], f"C{i}"
        v = d["level_mv"]
        ax.semilogx(v, d["tr_up"], "^", color=col, ms=4, mfc="none")
        ax.semilogx(v, d["tr_dn"], "v", color=col, ms=4, mfc="none")
        ax.semilogx(v, d["md_up"], "-", color=col, lw=1.0, label=c)
        ax.semilogx(v, d["md_dn"], "--", color=col, lw=1.0)
    ax.plot([], [], "^", color="0.3", mfc="none", label="transistors,\nOUTP rising")
    ax.plot([], [], "v", color="0.3", mfc="none", label="transistors,\nOUTP falling")
    ax.plot([], [], "-", color="0.3", label="model, rising")
    ax.plot([], [], "--", color="0.3", label="model, falling")
    ax.set_xscale("log")
    ax.set_xticks(data[corners[0]]["level_mv"])
    ax.set_xticklabels([f"{v:g}" for v in data[corners[0]]["level_mv"]])
    ax.minorticks_off()
    ax.set_xlabel("input overdrive L (mV), after a cycle at the opposite sign")
    ax.set_ylabel("decision delay (ns)")
    ax.set_title(f"Decision delay against overdrive, transistors and model (Icarus, fitted\n"
                 f"2 to 16 mV), modelcheck bench; {view}", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)


def plot_yield(runs, corners, out):
    data = {c: read_yield(run_file(runs, "modelcheck", c, "yield.txt")) for c in corners}
    view = view_label(runs, "modelcheck", corners)
    plt = _pyplot()
    fig, axes = plt.subplots(2, 2, figsize=FIGSIZE, sharex=True, sharey=True)
    edge = YIELD_BANDS_MV[-1] * 1.2
    bins = np.linspace(-edge, edge, 49)
    for ax, c in zip(axes.flat, corners):
        r = data[c]
        shares = [100.0 * np.count_nonzero(np.abs(r) <= b) / len(r) for b in YIELD_BANDS_MV]
        outside = np.count_nonzero(np.abs(r) > edge)
        ax.hist(np.clip(r, -edge, edge), bins=bins, color="C0")
        for b, ls in zip(YIELD_BANDS_MV, ("--", "-")):
            ax.axvline(-b, color="k", ls=ls, lw=0.8)
            ax.axvline(b, color="k", ls=ls, lw=0.8)
        note = f", {outside} beyond the axis" if outside else ""
        ax.set_title(f"{c}: {shares[0]:.1f} % within {YIELD_BANDS_MV[0]} mV, "
                     f"{shares[1]:.1f} % within {YIELD_BANDS_MV[1]} mV{note}", fontsize=7)
        ax.tick_params(labelsize=7)
    for ax in axes[1]:
        ax.set_xlabel("residual offset after calibration (mV)", fontsize=8)
    for ax in axes[:, 0]:
        ax.set_ylabel("draws", fontsize=8)
    n = sorted({len(r) for r in data.values()})
    fig.suptitle(f"Calibration residual: model (Icarus), {'/'.join(map(str, n))} draws a corner;"
                 f" dashed 0.25 mV, solid 0.5 mV\nmodel parameters from block runs: {view}",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=DPI)


PLOTS = {"trim": plot_trim, "noise": plot_noise, "delay": plot_delay, "yield": plot_yield}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("plot", choices=sorted(PLOTS))
    ap.add_argument("runs", help="the --out folder of the signoff sim run")
    ap.add_argument("--out", required=True, help="PNG to write")
    ap.add_argument("--corners", default=",".join(CORNERS))
    args = ap.parse_args(argv)
    corners = [c for c in args.corners.split(",") if c]
    if not corners:
        ap.error("no corners")
    try:
        PLOTS[args.plot](args.runs, corners, args.out)
    except DataError as e:
        raise SystemExit(f"datasheet_plots: {e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
