# gustwake

A calibrated low-noise clocked comparator macro on SKY130 (sky130A, 1.8 V devices). It makes the
threshold decision behind load-cell and strain-bridge limit channels on sensor-interface chips
that are powered down between bursts. One decision per rising edge of a 20 MHz clock. On every
release from power-down its own calibration logic isolates the inputs, shorts the pair's gates
and searches a signed 6-bit trim code, so the threshold lands within 0.5 mV of zero without a
trim set at test, from -40 to 125 C and 1.62 to 1.98 V.

The analog blocks are hand-written SPICE subcircuits on the kit's devices, sized from gm/ID
tables that `sizing/sweep.py` builds from ngspice sweeps; the calibration logic is synthesisable
SystemVerilog, co-simulated with the transistors in ngspice through d_cosim and Verilator.
No block is drawn yet: every figure below comes from the schematic.

## Block diagram

```
                +------------------------------ gustwake (VDD, VSS) -----------------------------+
 bridge  INP -R-+-> inswitch --GP--> preamp: NMOS pair 6 x 22/1 um a side --OP/ON--> latch: -----|-> OUTP
 350 ohm INN -R-+-> native     --GN-->  res_high_po loads, 750 fF C_L     ^        StrongARM   |-> OUTN
                |   switches        tail 200 uA <- VBT                    |        + SR latch  |
                |      ^ CAL                      trim current into OP/ON |        CLK gated   |
 IBIAS 10 uA -->+-> bias: trim diode on IBIAS -VBD-> trimdac: sign + 6-bit magnitude, half   | by PD
                |   PD opens it, clamps -VBT->     unit during CAL (63 + 1/2 units, 0.48 uA)  |
                +--------------^ PD -----------------^ TS, TM5..TM0, CAL ----------^ CLK -----+
                               |                     |
           pd_req, rst_n, clk --> gustwake_cal (rtl/gustwake_cal.sv): 2-flop sync, 16 settle
                                  cycles, sign then 6-bit SAR, 7 votes a step, ready  <-- dec = OUTP
```

| block | file | what it does |
|---|---|---|
| gustwake_bias | spice/gustwake_bias.spice | diode of 36 units on IBIAS makes VBD (trim units); a mirrored branch makes VBT (tail); in PD a series switch opens the diode branch and clamps pull the lines to VSS |
| gustwake_inswitch | spice/gustwake_inswitch.spice | three native nfet_03v3_nvt switches: INP-GP, INN-GN (open in CAL), GP-GN (closed in CAL) |
| gustwake_preamp | spice/gustwake_preamp.spice | resistively loaded nfet_01v8 pair, gain about 9 at tt, 750 fF MIM on each output |
| gustwake_trimdac | spice/gustwake_trimdac.spice (typed out by spice/gen_trimdac.py) | 63 unit sinks, binary-weighted, each bit switched to OP, ON or VDD; half unit during CAL |
| gustwake_latch | spice/gustwake_latch.spice | PD gate at the CLK pin, StrongARM latch, NAND SR latch, output inverters |
| gustwake | spice/gustwake.spice | the top: wires the five blocks |
| gustwake_cal | rtl/gustwake_cal.sv, rtl/cosim/gustwake_cal_cosim.v | the calibration logic and its co-simulation wrapper |

Ports of the macro: `VDD VSS INP INN IBIAS CLK PD CAL TS TM5 TM4 TM3 TM2 TM1 TM0 OUTP OUTN`.
OUTP = 1 means V(INP) > V(INN) + threshold; TS = 1 raises the threshold by TM LSBs. The logic
drives PD, CAL and the code; the user reads OUTP on rising clock edges while ready = 1.

## Results

Every row of the locked limits at every corner it is held at, from one run:
`signoff run signoff/gustwake.toml` at commit 4be92c5 (the run of 2026-12-24 that ended at
23:17 UTC, on 8 cores, 26 min 50 s, in SIGNOFF OPEN, 12 of 18 rows passed, both planted
faults caught). Every figure is from the **schematic**: no block is drawn, so no figure is
extracted. Corners: tt (1.8 V, 27 C); ss_cold (1.62 V, -40 C); ss_hot (1.62 V, 125 C); ff_hot
(1.98 V, 125 C). A dash is a corner the row is not held at.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| residual_offset: \|threshold\| after calibration, worst of 8 mismatch seeds (mV) | <= 0.5 | 0.131 | 0.105 | 0.151 | 0.161 | met |
| preamp_noise: input-referred rms noise of the preamp (uV) | <= 100 | 50.4 | 39.2 | 55.5 | 69.7 | met |
| decision_delay: clock edge to decision at 1 mV (ns) | <= 5 | 0.643 | 0.979 | 1.124 | 0.550 | met |
| wakeup_time: power-down release to first calibrated decision (us) | <= 4 | 3.425 | 3.425 | 3.425 | 3.425 | met |
| supply_current: average VDD current at 20 MHz (uA) | <= 320 | 254.5 | - | - | - | met |
| powerdown_current: VDD current in power-down, clock running (uA) | <= 2 | - | - | - | 0.089 | met |
| model_delay_agreement: model against transistors, delay at 1 mV (%) | <= 15 | not measured | - | - | - | open: the model is not built |
| residual_offset_stretch (mV) | <= 0.25 | 0.131 | 0.105 | 0.151 | 0.161 | met |
| preamp_noise_stretch (uV) | <= 70 | 50.4 | 39.2 | 55.5 | 69.7 | met, 0.3 uV to spare at ff_hot |
| offset_before_trim: sigma of the offset at code 0, 8 seeds (mV) | reported | 0.941 | 0.794 | 0.871 | 1.412 | reported |
| latch_noise_referred: latch noise over preamp gain (uV) | reported | 28.2 | 21.3 | 32.9 | 42.4 | reported |
| preamp_gain: differential DC gain, loaded | >= 6 | - | 10.10 | - | - | met |
| noise_share: share of preamp output noise from loads and trim (%) | <= 30 | 10.9 | 10.5 | 10.7 | 11.9 | met |
| trim_range: smaller of the shifts at the end codes (mV) | >= 12 | 16.54 | 15.47 | 20.93 | 18.33 | met |
| trim_step: largest shift between adjacent codes (mV) | <= 0.4 | 0.266 | 0.250 | 0.337 | 0.295 | met |
| function_typical: wrong or missing decisions (count) | <= 0 | 0 | - | - | - | met |
| function_corners: wrong or missing decisions (count) | <= 0 | 0 | 0 | 0 | 0 | met |
| logic_bench: failed checks around the model | <= 0 | not measured | - | - | - | open: not built |
| logic_reset: outputs unknown after reset | <= 0 | not measured | - | - | - | open: not built |
| logic_setup_slack (ns) | >= 0 | not measured | - | - | - | open: the flow is not run |
| logic_hold_slack (ns) | >= 0 | not measured | - | - | - | open: the flow is not run |
| logic_route: router violations | <= 0 | not measured | - | - | - | open: the flow is not run |

The open rows stand in `signoff/pending`. Two figures of the project's own, not rows of the
locked limits, from `signoff sim signoff/gustwake.toml switch threshold --corner
tt,ss_cold,ss_hot,ff_hot` (schematic, 2026-12-24):

| project figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| switch: largest on-resistance of the input switches (ohm) | 158 | 149 | 267 | 189 |
| threshold: clocked threshold at trim codes -1, 0, +1 (mV) | -0.262, -0.006, +0.262 | -0.238, -0.006, +0.238 | -0.334, +0.006, +0.334 | -0.292, -0.008, +0.292 |
| threshold: difference of the two steps around code 0 (mV) | 0.012 | 0.012 | 0.012 | 0.016 |

The trim LSB (mean step) from the trim bench: 0.263, 0.246, 0.332 and 0.291 mV at tt, ss_cold,
ss_hot and ff_hot. One calib sample at tt takes about 170 s of wall time on one core (8 seeds run
side by side on 8 cores).

## Commands

Set-up on a fresh machine (Debian 13 with the tools of this workplace: ngspice 45, Verilator,
Icarus, the sky130A kit under `$PDK_ROOT`, and `signoff`) is done by the commands themselves.

The main job, the whole macro waking, calibrating and deciding at tt, printing the trim code it
found and every decision read with ready = 1:

    make main

The tests, the command that CI runs (`.ci/run` installs the apt packages first, then calls it):

    make check

It installs the Python packages it imports where missing, builds the Verilator models for d_cosim,
runs the calibration logic's rounding bench in Icarus, pytest, and `signoff run` on every
configuration in `signoff/`, and fails if any ends in SIGNOFF FAIL or SIGNOFF ERROR. Other
targets: `make sizing` regenerates the sizing tables, `make plot` the calibration plot. One
`.ci/run` on a fresh clone of cbb9a58 with an empty HOME took 37 min on 8 cores (2026-12-24), of
which `make check` took 2214 s; it ended in SIGNOFF OPEN.

## Sign-off

This project needs `signoff`, the sign-off command of the workplace, on PATH. It runs every bench
of `signoff/gustwake.toml` at the locked corners (tt; ss at 1.62 V and -40 C; ss at 1.62 V and
125 C; ff at 1.98 V and 125 C), with eight fixed mismatch seeds for the calibration, and holds each
figure to the locked limits (`signoff/gustwake.limits.toml`, an equal copy of the locked file).
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, which also lists every part of the specification not built
yet; CI prints that list.

## Documents

- docs/review.md: each finding of the design review and the second review, what the design does,
  and the test or run that shows it.
- docs/design-notes.md: each design failure met, with its cause and fix.
- docs/plots/calibration_tt.png: a wake-up and calibration at tt (schematic, `make plot`).
- sizing/README.md: the sizing tables.
