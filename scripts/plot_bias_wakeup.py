#!/usr/bin/env python3
"""VBD and VBT against time after PD falls, from the biasup bench's biasup_wave.txt.

    python3 scripts/plot_bias_wakeup.py WAVE --corner ss_cold --out doc/plots/bias_wakeup_ss_cold.png

WAVE is the wrdata file of one biasup run (columns: time, VBD, time, VBT, time, PD, time, st,
then time, VBD and time, VBT of the bias block with two channels' loads). Top: the lines in volts;
bottom: VBD's distance from its final value (at 4 us) in mV with one and two channels' loads, with
the 0.5 mV band and the first magnitude vote (23.5 cycles at 20 MHz after PD falls).
"""

import argparse
import sys

import numpy as np

T_VOTE = 1.175e-6   # PD falling to the first magnitude vote
T_FINAL = 4e-6      # where the bench reads the final values
TOL_MV = 0.5


def load(path):
    try:
        a = np.loadtxt(path)
    except (OSError, ValueError) as e:
        raise SystemExit("plot_bias_wakeup: cannot read %s: %s" % (path, e))
    if a.ndim != 2 or a.shape[1] < 12 or a.shape[0] < 10:
        raise SystemExit("plot_bias_wakeup: %s is not a biasup wave file (12 columns)" % path)
    return a[:, 0], a[:, 1], a[:, 3], a[:, 5], a[:, 7], a[:, 9], a[:, 11]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("wave")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    args = ap.parse_args(argv)
    t, vbd, vbt, pd, st, vbd2, vbt2 = load(args.wave)
    vh = 0.5 * pd[0]
    fall = np.nonzero((pd[:-1] >= vh) & (pd[1:] < vh))[0]
    if len(fall) == 0:
        raise SystemExit("plot_bias_wakeup: PD never falls in %s" % args.wave)
    i = fall[0]
    tpd = t[i] + (vh - pd[i]) * (t[i + 1] - t[i]) / (pd[i + 1] - pd[i])
    if t[-1] < tpd + T_FINAL:
        raise SystemExit("plot_bias_wakeup: %s ends before the final value" % args.wave)
    x = (t - tpd) * 1e6
    vbd_fin = np.interp(tpd + T_FINAL, t, vbd)
    vbd2_fin = np.interp(tpd + T_FINAL, t, vbd2)
    stw = x[(st > vh) & (x > 0)]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True,
                                   gridspec_kw={"height_ratios": [1, 1]})
    ax1.plot(x, vbd, label="VBD (trim units)")
    ax1.plot(x, vbt, label="VBT (tail)")
    ax1.plot(x, vbd2, color="C0", ls=":", label="VBD, two channels")
    ax1.plot(x, vbt2, color="C1", ls=":", label="VBT, two channels")
    ax1.set_ylabel("V")
    ax1.set_title("Bias lines after PD falls, %s (schematic, biasup bench)" % args.corner, fontsize=10)
    for ax in (ax1, ax2):
        ax.axvline(T_VOTE * 1e6, color="k", lw=0.8, ls="--")
        if len(stw):
            ax.axvspan(0, stw.max(), color="0.9")
    ax1.legend(loc="lower right", fontsize=8)
    ax2.plot(x, (vbd - vbd_fin) * 1e3, color="C0", label="one channel")
    ax2.plot(x, (vbd2 - vbd2_fin) * 1e3, color="C0", ls=":", label="two channels")
    ax2.legend(loc="lower right", fontsize=8)
    ax2.axhspan(-TOL_MV, TOL_MV, color="C2", alpha=0.25)
    ax2.set_ylim(-5, 5)
    ax2.set_ylabel("VBD - final (mV)")
    ax2.set_xlabel("time after PD falls (us); grey: start-up window; dashed: first magnitude vote")
    ax2.set_xlim(-0.1, 2.0)
    fig.tight_layout()
    fig.savefig(args.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
