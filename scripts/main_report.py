#!/usr/bin/env python3
"""Report of the main job: the whole macro waking, calibrating and deciding at tt.

Reads the waveforms that the function deck writes in its run folder (ngspice wrdata: pairs of
time and value for v(clk) v(vd) v(outp) v(nrdy) v(cal) v(ntrim) v(pd)), prints the trim code the
calibration found and every decision a user reads (OUTP on each rising clock edge with ready = 1,
beside the bridge input the macro decided on), and with --plot draws the calibration (trim code,
cal and OUTP against time) as a small PNG.

    python3 scripts/main_report.py build/main/spec/function/tt/function_wave.txt
        [--plot doc/plots/calibration_tt.png]
"""
import argparse
import sys

import numpy as np

COLUMNS = ("clk", "vd", "outp", "ready", "cal", "trim", "pd")


class WaveError(ValueError):
    """The waveform file is missing a column or holds a line that is not numbers."""


def read_wave(path):
    """Return a dict of arrays: time and the COLUMNS, from a wrdata file of len(COLUMNS) pairs."""
    rows = []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            try:
                vals = [float(x) for x in line.split()]
            except ValueError:
                raise WaveError(f"{path}:{n}: not a row of numbers: {line.strip()[:60]}")
            if len(vals) != 2 * len(COLUMNS):
                raise WaveError(f"{path}:{n}: {len(vals)} numbers, expected {2 * len(COLUMNS)}")
            rows.append(vals)
    if len(rows) < 2:
        raise WaveError(f"{path}: no waveform rows")
    a = np.array(rows)
    wave = {"time": a[:, 0]}
    for i, name in enumerate(COLUMNS):
        wave[name] = a[:, 2 * i + 1]
    if np.any(np.diff(wave["time"]) < 0):
        raise WaveError(f"{path}: time is not increasing")
    return wave


def rising_edges(t, v, level):
    """Times at which v crosses level upwards (linear interpolation between samples)."""
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(t, v, when):
    return np.interp(when, t, v)


def decisions(wave, vdd):
    """The decisions a user reads: on each rising clock edge with ready = 1, OUTP (the decision of
    the edge before) and the bridge input that the macro decided on at that edge before.

    Returns a list of (time_s, input_v, outp_bit, expected_bit)."""
    t = wave["time"]
    edges = rising_edges(t, wave["clk"], 0.5 * vdd)
    out = []
    for k in range(1, len(edges)):
        te, tprev = edges[k], edges[k - 1]
        if value_at(t, wave["ready"], te) < 0.5:
            continue
        vin = value_at(t, wave["vd"], tprev)
        outp = int(value_at(t, wave["outp"], te) > 0.5 * vdd)
        out.append((te, vin, outp, int(vin > 0)))
    return out


def found_code(wave):
    """The signed trim code at the first rising of ready, or None if ready never rose."""
    r = rising_edges(wave["time"], wave["ready"], 0.5)
    if len(r) == 0:
        return None
    return int(round(value_at(wave["time"], wave["trim"], r[0])))


def plot(wave, vdd, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = wave["time"] * 1e6
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 4.2), sharex=True, dpi=100)
    ax[0].plot(t, wave["trim"], lw=1)
    ax[0].set_ylabel("trim code t")
    ax[1].plot(t, wave["cal"] / vdd, lw=1, label="CAL")
    ax[1].plot(t, wave["pd"] / vdd, lw=1, label="PD")
    ax[1].plot(t, wave["ready"], lw=1, label="ready")
    ax[1].set_ylabel("logic")
    ax[1].legend(loc="right", fontsize=7)
    ax[2].plot(t, wave["outp"] / vdd, lw=0.6)
    ax[2].set_ylabel("OUTP")
    ax[2].set_xlabel("time (us)")
    fig.suptitle("gustwake wake-up and calibration, tt, preamp and latch extracted (function bench)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("wave")
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--plot")
    args = ap.parse_args(argv)
    wave = read_wave(args.wave)
    code = found_code(wave)
    if code is None:
        print("ready never rose: no calibrated decision", file=sys.stderr)
        return 1
    print(f"trim code found = {code}")
    wrong = 0
    for te, vin, outp, exp in decisions(wave, args.vdd):
        mark = "" if outp == exp else "  WRONG"
        wrong += outp != exp
        print(f"t = {te * 1e6:7.4f} us  input = {vin * 1e3:+7.3f} mV  OUTP = {outp}{mark}")
    print(f"wrong decisions = {wrong}")
    if args.plot:
        plot(wave, args.vdd, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
