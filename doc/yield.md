# gustwake: calibration yield on the model, and one noisy calibration on transistors

## Yield over 1000 draws a corner (model)

The modelcheck bench (scripts/modelcheck.py) fits the real-number model at each corner from block
and macro simulations of the same run (the drawn top extracted), then runs 1000 wake-ups of the calibration logic (rtl/gustwake_cal.sv) beside the
model in Icarus (benches/model/tb_yield.sv). Each wake-up draws an offset before trim from
N(0, 1.385 mV), the largest sigma of the mismatch record (32 extracted seeds at ff_hot), and a
fresh noise sample of the comparator's input-referred size in every vote: the preamp's .noise
estimate and the latch's referred estimate, root sum of squares. Fixed seeds (offsets 20261, noise
7920). The residual is the threshold at the pins after calibration, at the code found.

<!-- generated: yield -->
*From `.ci/run` on a fresh clone of commit 1faa939 (2026-12-26, ended 08:34 UTC, 8 idle cores; the macro drawn, every whole-macro bench on the top's extraction); printed by scripts/datasheet_tables.py.*

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| draws | 1000 | 1000 | 1000 | 1000 |
| within 0.5 mV (%) | 100.0 | 100.0 | 100.0 | 100.0 |
| within 0.25 mV (%) | 100.0 | 100.0 | 100.0 | 100.0 |
| median (mV) | 0.064 | 0.062 | 0.082 | 0.073 |
| 99th percentile (mV) | 0.169 | 0.149 | 0.206 | 0.196 |
| largest (mV) | 0.193 | 0.171 | 0.244 | 0.247 |
| noise a vote (uV rms) | 57.9 | 43.5 | 64.7 | 83.4 |
| trim LSB, model (mV) | 0.262 | 0.249 | 0.331 | 0.290 |
<!-- end generated -->

What the model leaves out: mismatch of the trim DAC's units (its bit weights are the corner's
nominal ones), the difference between calibrating with shorted gates and deciding on the bridge
(switch charge, kickback into different source impedances), and the different start of each
kind of code step: the model settles a code change with TAU_OUT_NS from a start K_STEP times the
step away, both fitted to the worst 8 LSB transition of the hysteresis step on the extracted top
in the same run, so it is pessimistic for the other transitions and leaves the search's larger
trials unfitted. The first two are in the transistor runs below and in the calib bench; the units'
mismatch with large codes is in doc/bigoffset.md.

For the two-channel top the same bench runs gustwake_cal_dual beside two models, each with its own
offset and noise draws (benches/model/tb_yield_dual.sv), 1000 wake-ups a corner: the worse
channel of every wake-up within 0.25 mV at every corner, largest 0.192, 0.177, 0.238 and 0.239 mV
at tt, ss_cold, ss_hot and ff_hot (same run; the datasheet, Two-channel top).

## One noisy calibration on transistors, replayed on the model (ff_hot)

ngspice's devices are silent in transient, so `make noisecal` puts the comparator's input-referred
noise into a transistor calibration as a seeded sequence: one Gaussian sample a clock cycle
(77.15 uV rms, the modelcheck figure at ff_hot), held from the falling edge before each decision,
in series with the preamp's GN gate while CAL = 1 (benches/noisecal.sp, the calib deck with that
bench part). The calib bench's threshold searches then read the offset before trim and the
residual without noise. The same offset and the same samples, decision by decision, are replayed
on the model with the logic (benches/model/tb_replay.sv).

From `make noisecal` on the sources of commit b56b790 (2026-12-25): modelcheck at ff_hot, then
`signoff sim noisecal/gustwake_noisecal.toml noisecal --corner ff_hot --samples 4 -j 4`
(8 min 39 s in all, beside other runs); the preamp and latch extracted, mismatch seed k is
sample k.

| seed | offset before trim (mV) | code, transistors | code, model | residual, transistors (mV) | residual, model (mV) | difference (mV) |
|---|---|---|---|---|---|---|
| 1 | -0.580 | +2 | +2 | 0.021 | 0.000 | 0.021 |
| 2 | -1.616 | +6 | +6 | 0.161 | 0.124 | 0.037 |
| 3 | +1.694 | -6 | -6 | 0.083 | 0.046 | 0.037 |
| 4 | -2.916 | +10 | +10 | 0.043 | 0.017 | 0.026 |

Both find the same code at every seed. Against the noiseless mismatch record (doc/mismatch.md,
seeds 1 to 4 at ff_hot) the noise turned one outcome: at seed 2 the noiseless calibration ends at
+5 with the threshold at -0.161 mV, the noisy one at +6 with it at +0.161 mV (a rerun of the calib
bench at seeds 1 and 2, `signoff sim signoff/gustwake.toml calib --corner ff_hot --samples 2` at
the same commit, gave +5 and -0.161 mV, as the record). That offset sits half a step from both
codes, so the last vote can go either way, and the model, fed the same samples, also ends at +6. The
residuals differ by 0.02 to 0.04 mV, the model's lower: its trim weights are the corner's nominal
ones (at seed 2 the transistors' step between +5 and +6 is 0.322 mV against the model's 0.290),
and it calibrates and decides on the same threshold, where the transistors' threshold moves
between the shorted gates and the bridge.
