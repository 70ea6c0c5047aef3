# gustwake

A calibrated low-noise clocked comparator macro on SKY130 (sky130A, 1.8 V devices). It makes the
threshold decision behind load-cell and strain-bridge limit channels on sensor-interface chips
that are powered down between bursts. One decision per rising edge of a 20 MHz clock. On every
release from power-down its own calibration logic isolates the inputs, shorts the pair's gates
and searches a signed 6-bit trim code, so the threshold lands within 0.5 mV of zero without a
trim set at test, from -40 to 125 C and 1.62 to 1.98 V.

The analog blocks are hand-written SPICE subcircuits on the kit's devices, sized from gm/ID
tables that `sizing/sweep.py` builds from ngspice sweeps; the calibration logic is synthesisable
SystemVerilog, co-simulated with the transistors in ngspice through d_cosim and Verilator. The
preamp and the latch are drawn (one gdstk script on the kit's Magic device generators), clean in
DRC and LVS, and every whole-macro bench simulates their extracted netlists with the other blocks
as schematic. A real-number SystemVerilog model of offset, noise, trim steps and delay takes its
parameters from block simulations at each corner and runs the calibration yield; the logic has a
self-checking bench around the model, a reset test, and goes through the kit's stock OpenROAD
flow. The design description is doc/design.md; the datasheet is doc/datasheet.md.

## Block diagram

```
                +------------------------------ gustwake (VDD, VSS) -----------------------------+
 bridge  INP -R-+-> inswitch --GP--> preamp: NMOS pair 12 x 11/1 um a side --OP/ON--> latch: ----|-> OUTP
 350 ohm INN -R-+-> trans-   --GN-->  res_high_po loads, 750 fF MIM C_L    ^         StrongARM  |-> OUTN
                |   mission gates     tail 200 uA <- VBT                   |         + SR latch |
                |      ^ CAL                       trim current into OP/ON |         CLK gated  |
 IBIAS 10 uA -->+-> bias: trim diode on IBIAS -VBD-> trimdac: sign + 6-bit magnitude, half   | by PD
                |   start-up window, PD opens  -VBT-> unit during CAL (63 + 1/2 units, 0.48 uA)|
                +--------------^ PD -----------------^ TS, TM5..TM0, CAL ----------^ CLK -----+
                               |                     |
           pd_req, rst_n, clk --> gustwake_cal (rtl/gustwake_cal.sv): 2-flop sync, 16 settle
                                  cycles, sign then 6-bit SAR, 7 votes a step, ready  <-- dec = OUTP
```

| block | file | what it does |
|---|---|---|
| gustwake_bias | spice/gustwake_bias.spice | diode of 36 units on IBIAS makes VBD (trim units) through a noise filter that a start-up window shorts for about 0.8 us after PD falls; a mirrored branch makes VBT (tail); in PD a series switch opens the diode branch and clamps pull the lines to VSS |
| gustwake_inswitch | spice/gustwake_inswitch.spice | three transmission gates (native nfet_03v3_nvt and pfet_01v8_lvt): INP-GP, INN-GN (open in CAL), GP-GN (closed in CAL), break before make |
| gustwake_preamp | spice/gustwake_preamp.spice, drawn by layout/preamp.py | resistively loaded nfet_01v8 pair, gain about 9 at tt, 750 fF MIM on each output; the pair a two-dimensional common centroid |
| gustwake_trimdac | spice/gustwake_trimdac.spice (typed out by spice/gen_trimdac.py) | 63 unit sinks, binary-weighted, each bit switched to OP, ON or VDD; half unit during CAL |
| gustwake_latch | spice/gustwake_latch.spice, drawn by layout/latch.py | PD gate at the CLK pin, StrongARM latch, NAND SR latch, output inverters; mirrored about its axis, the input pair interleaved |
| gustwake | spice/gustwake.spice | the top: wires the five blocks |
| gustwake_cal | rtl/gustwake_cal.sv, rtl/cosim/gustwake_cal_cosim.v | the calibration logic and its co-simulation wrapper |
| gustwake_model | model/gustwake_model.sv | the real-number model of the macro for Icarus: offset, noise in every decision, the 127 trim steps, delay t0 + tau ln(V_swing / (A V_in)) |

Ports of the macro: `VDD VSS INP INN IBIAS CLK PD CAL TS TM5 TM4 TM3 TM2 TM1 TM0 OUTP OUTN`.
OUTP = 1 means V(INP) > V(INN) + threshold; TS = 1 raises the threshold by TM LSBs. The logic
drives PD, CAL and the code; the user reads OUTP on rising clock edges while ready = 1.

## Results

Every row of the locked limits at every corner it is held at, from one run: `.ci/run` (make
check, whose last step runs `signoff run` on the three configurations side by side) on a fresh
clone of commit b56b790, 2026-12-25, ended 13:58 UTC, 8 cores. `signoff/gustwake.toml` ended
SIGNOFF PASS: 23 of 23 rows met, the three planted faults caught. Each figure there is
**extracted** for the preamp and the latch and **schematic** for the bias, input switches and
trim DAC; the model's row compares the **model** with those. The same circuit gave the same
figures at 984f400 (`make signoff`), where the six rows of the model, the logic and the flow were
not built yet. Corners: tt (1.8 V, 27 C); ss_cold (1.62 V, -40 C);
ss_hot (1.62 V, 125 C); ff_hot (1.98 V, 125 C). A dash is a corner the row is not held at. The
last column is the worst figure of the same benches with every block schematic: `signoff sim
signoff/gustwake.toml BENCHES --corner tt,ss_cold,ss_hot,ff_hot --schematic` at commit f6dbfd8
(the same circuit), 2026-12-25, 124 min beside other runs.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status | schematic, worst |
|---|---|---|---|---|---|---|---|
| residual_offset: \|threshold\| after calibration, worst of 8 mismatch seeds (mV) | <= 0.5 | 0.137 | 0.105 | 0.151 | 0.161 | met | 0.161 (ff_hot) |
| preamp_noise: input-referred rms noise of the preamp (uV) | <= 100 | 48.1 | 37.7 | 53.4 | 66.0 | met | 70.2 (ff_hot) |
| decision_delay: clock edge to decision at 1 mV (ns) | <= 5 | 0.806 | 1.240 | 1.386 | 0.682 | met | 1.013 (ss_hot) |
| wakeup_time: power-down release to first calibrated decision (us) | <= 4 | 3.425 | 3.425 | 3.425 | 3.425 | met | 3.425 |
| supply_current: average VDD current at 20 MHz (uA) | <= 320 | 255.1 | - | - | - | met | 254.3 |
| powerdown_current: VDD current in power-down, clock running (uA) | <= 2 | - | - | - | 0.081 | met | 0.079 |
| model_delay_agreement: model against transistors, delay at 1 mV, worse edge (%) | <= 15 | 1.52 | 0.13 | 1.40 | 1.82 | met (model) | not run |
| residual_offset_stretch (mV) | <= 0.25 | 0.137 | 0.105 | 0.151 | 0.161 | met | 0.161 (ff_hot) |
| preamp_noise_stretch (uV) | <= 70 | 48.1 | 37.7 | 53.4 | 66.0 | met (missed on the schematic) | 70.2 (ff_hot) |
| offset_before_trim: sigma of the offset at code 0, 8 seeds (mV) | reported | 1.641 | 1.458 | 1.654 | 2.082 | reported | 0.73 to 0.99 |
| latch_noise_referred: latch noise over preamp gain (uV) | reported | 26.7 | 20.3 | 31.2 | 40.0 | reported | 43.5 (ff_hot) |
| preamp_gain: differential DC gain, loaded | >= 6 | - | 10.09 | - | - | met | 10.09 |
| noise_share: share of preamp output noise from loads and trim (%) | <= 30 | 10.96 | 10.58 | 10.76 | 12.01 | met | 12.03 (ff_hot) |
| trim_range: smaller of the shifts at the end codes (mV) | >= 12 | 16.55 | 15.49 | 20.95 | 18.33 | met | 15.49 (ss_cold) |
| trim_step: largest shift between adjacent codes (mV) | <= 0.4 | 0.266 | 0.250 | 0.338 | 0.295 | met | 0.338 (ss_hot) |
| function_typical: wrong or missing decisions (count) | <= 0 | 0 | - | - | - | met | 0 |
| function_corners: wrong or missing decisions (count) | <= 0 | 0 | 0 | 0 | 0 | met | 0 |
| logic_bench: failed checks around the model (Icarus) | <= 0 | 0 | - | - | - | met | - |
| logic_reset: outputs unknown after reset (Icarus) | <= 0 | 0 | - | - | - | met | - |
| logic_setup_slack: slow and fast Liberty, 5 % derate (ns) | >= 0 | 4.516 | - | - | - | met | - |
| logic_hold_slack: slow and fast Liberty, 5 % derate (ns) | >= 0 | 0.080 | - | - | - | met | - |
| logic_route: router violations | <= 0 | 0 | - | - | - | met | - |

The project's own rows in `signoff/gustwake.toml` (not locked; each gates CI like a locked row),
from the same run:

| row | limit | tt | ss_cold | ss_hot | ff_hot | schematic, worst |
|---|---|---|---|---|---|---|
| switch_ron: largest on-resistance of the input switches (ohm) | <= 350 | 119.9 | 126.9 | 179.6 | 128.5 | schematic only |
| tail_margin: the tail's VDS above VDSAT at full code (mV) | >= 0 | 143.1 | 118.0 | 149.8 | 176.2 | 118.0 (ss_cold) |
| latch_errors: wrong decisions of the latch alone, both common modes | <= 0 | 0 | 0 | 0 | 0 | 0 |
| vbd_settle: VBD's distance from its final value at the first magnitude vote (mV) | <= 0.5 | 0.043 | 0.015 | 0.199 | 0.056 | 0.200 (ss_hot) |
| step_asymmetry: difference of the clocked steps around code 0 (mV) | <= 0.05 | 0.008 | 0.010 | 0.014 | 0.008 | 0.016 (ff_hot) |

The drawn blocks, each in a configuration of kind analog with its one locked row, from the same
run (extracted; DRC clean in KLayout and in Magic's full rules, LVS matched):

| configuration | row | tt | ss_cold | ss_hot | ff_hot | area | verdict, time |
|---|---|---|---|---|---|---|---|
| signoff/gustwake_preamp.toml | preamp_noise_drawn (uV, <= 100) | 48.2 | 37.8 | 53.5 | 66.2 | 4030 um^2 | SIGNOFF PASS, 33 s; layout fault caught by LVS |
| signoff/gustwake_latch.toml | latch_delay_drawn (ns, <= 5) | 0.940 | 2.116 | 1.830 | 0.724 | 341 um^2 | SIGNOFF PASS, 122 s |

The offset before trim spread more in the 8-seed extracted run than on the schematic (1.46 to
2.08 against 0.73 to 0.99 mV). Over 32 seeds (doc/mismatch.md) it is 0.950 mV at ss_hot and
1.385 mV at ff_hot, against 0.953 mV over 16 schematic seeds at ff_hot. The two drawn blocks apart
do not spread more when extracted (benches offset_preamp and offset_latch at tt: preamp 0.597
against 0.509 mV over 16 seeds, latch 5.09 against 7.57 mV at its own input over 12 seeds); the
remaining gap at ff_hot is not settled (doc/design-notes.md, note 37). Every residual is met and
the trim range is 13.8 mV or more at every corner and crossing.
The extracted wiring adds about 90 fF to each preamp output, which lowers the noise (66.0 against
70.2 uV at ff_hot) and slows the latch (1.39 against 1.01 ns at ss_hot).

The latch's row is taken at the lowest and highest common mode the preamp gives (VDD - 0.80 V
and VDD - 0.47 V); the worse is the lower one. Trim LSB (mean step, trim bench, same run): 0.263,
0.246, 0.333 and 0.291 mV at tt, ss_cold, ss_hot and ff_hot. Clocked threshold at codes -1, 0,
+1 (threshold bench, same run): -0.272, -0.012, +0.256 mV at tt; -0.334, -0.042, +0.258 mV at
ff_hot.

The model (modelcheck bench, same run), fitted at each corner from block simulations of that
run: decision delay at 1 mV within 1.82 % of the transistors' on either edge of OUTP; over 1000
calibrations a corner with noise in every vote, every residual within 0.25 mV (largest 0.247 mV,
ff_hot). The three planted faults, each caught (faults check, same run): trim_unit_length_slip
(trim DAC) by trim_step, 20.6 mV; tail_mirror_width_slip (bias; the model's gain falls to 1.6)
by preamp_gain, 1.59; early_ready (logic) by logic_bench, 1848 failed checks. The logic through
the stock flow: 368 instances, no router violation, setup slack 4.52 ns (the bound on pd_req's
wiring; 11.08 ns on the worst clocked path), hold slack 0.080 ns.

Records made outside CI, each naming its run:
- doc/crossings.md: each block's shortest bench at six crossings of the specification's ranges.
- doc/mismatch.md: the calib bench over 32 seeds at ff_hot and ss_hot.
- doc/yield.md: the model's calibration yield (from the run above) and one noisy transistor
  calibration at ff_hot replayed on the model (`make noisecal`).
- doc/plots/: the datasheet's curves (trim transfer, delay against overdrive, noise density,
  yield; from the run above), the calibration at tt, VBD and VBT waking at ss_cold and ff_hot,
  both layouts.

## Commands

Set-up on a fresh machine (Debian 13 with the tools of this workplace: ngspice 45, Verilator,
Icarus, Magic, netgen, KLayout, OpenROAD and Yosys with the OpenROAD flow scripts at
`$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and `signoff`) is done by the commands
themselves; `.ci/run` installs jq from Debian, and Python packages the project imports (numpy,
pytest, gdstk, and matplotlib for the plots) come from PyPI where missing.

The main job, the whole macro waking, calibrating and deciding at tt, printing its progress while
ngspice runs, then the trim code it found and every decision read with ready = 1:

    make main

The tests, the command that CI runs (`.ci/run` installs the apt and Python packages first, then
calls it):

    make check

It builds the Verilator models for d_cosim and the two layouts (`make gds`), runs the calibration
logic's benches in Icarus (`make logic-check`: the bench around the model and the reset test),
pytest, and `signoff run` on every configuration in `signoff/` (the drawn blocks' beside the whole
macro's, which also runs the modelcheck, logic and flow command benches), and fails if any ends in
SIGNOFF FAIL or SIGNOFF ERROR. Other targets: `make model` (modelcheck at the four corners),
`make flow` (the logic through the stock OpenROAD flow, about 2 min), `make noisecal`,
`make crossings`, `make mismatch` (the records above), `make datasheet-plots`, `make bias-plots`,
`make layout-plots`, `make plot` (the calibration plot), `make sizing` (the sizing tables). The
datasheet's tables are printed into it from a run by `scripts/datasheet_tables.py`.

CI time: 27 min 45 s for `.ci/run` on a fresh clone at commit b56b790, 2026-12-25, 8 cores
(make check 1662 s); for its first 5 minutes `make noisecal` (four ngspice runs) and for 4
minutes later a two-seed calib run shared the cores. Inside it, run side by side:
`signoff/gustwake.toml` 1624 s (its benches 1489 s, the three faults 134 s),
`signoff/gustwake_latch.toml` 122 s, `signoff/gustwake_preamp.toml` 33 s. The modelcheck bench
takes about 2 min a corner, the flow about 2 min on 2 cores, the logic bench 5 s. One calib
sample (`signoff sim signoff/gustwake.toml calib --corner C --samples 2 -j 1`, two at once on
the idle 8-core host, at 4f33bea): 134 s and 123 s at tt, 130 s and 125 s at ss_cold.

## Sign-off

This project needs `signoff`, the sign-off command of the workplace, on PATH. It runs every bench
of `signoff/gustwake.toml` at the locked corners (tt; ss at 1.62 V and -40 C; ss at 1.62 V and
125 C; ff at 1.98 V and 125 C), with eight fixed mismatch seeds for the calibration, and holds each
figure to the locked limits (`signoff/gustwake.limits.toml`, an equal copy of the locked file);
the drawn blocks' configurations add DRC, LVS and extraction. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which also lists every part of the specification not built yet; CI prints that
list.

## Documents

- doc/datasheet.md: the datasheet: pins, modes, timing, electrical characteristics at every
  corner, calibration yield, the logic's implementation, curves.
- doc/design.md: the design description: blocks, modes, budgets, benches, the drawn blocks, the
  model, the logic's benches and flow.
- doc/design_review.rst: each finding of the design reviews, its severity, the fix and the test
  or run that covers it.
- doc/design-notes.md: each design failure met, with its cause and fix.
- doc/crossings.md, doc/mismatch.md, doc/yield.md: the records outside CI.
- sizing/README.md: the sizing tables.
