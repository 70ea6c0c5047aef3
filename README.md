# gustwake

A calibrated low-noise clocked comparator macro on SKY130 (sky130A, 1.8 V devices). It makes the
threshold decision behind load-cell and strain-bridge limit channels on sensor-interface chips
that are powered down between bursts. One decision per rising edge of a 20 MHz clock. On every
release from power-down its own calibration logic isolates the inputs, shorts the pair's gates
and searches a signed 6-bit trim code, so the threshold lands within 0.5 mV of zero without a
trim set at test, from -40 to 125 C and 1.62 to 1.98 V. In run the logic can add a hysteresis of
1, 2 or 4 trim steps each side of the calibrated threshold, and a two-channel top puts two
channels on one bias block.

The analog blocks are hand-written SPICE subcircuits on the kit's devices, sized from gm/ID
tables that `sizing/sweep.py` builds from ngspice sweeps; the calibration logic is synthesisable
SystemVerilog, co-simulated with the transistors in ngspice through d_cosim and Verilator. The
macro is drawn from its pins inward: each of the five blocks by a short gdstk script on the kit's
Magic device generators, and both tops (one channel, and two channels on one bias) by
layout/top.py from the drawn blocks, each clean in DRC and LVS, with a LEF from Magic (`make
lef`) and an xschem symbol (xschem/). Every whole-macro bench simulates the tops' C-only
extractions; the block benches that wire blocks by hand carry the tops' extracted wiring as named
bench capacitors. A real-number SystemVerilog model of offset, noise, trim steps, settling and
delay takes its parameters from block and macro simulations at each corner and runs the
calibration yield of one and of two channels; the logic has a self-checking bench around the
model, a reset test, and both logic tops go through the kit's stock OpenROAD flow. The design
description is doc/design.md; the datasheet is doc/datasheet.md.

## Block diagram

```
                +------------------------------ gustwake (VDD, VSS) -----------------------------+
 bridge  INP -R-+-> inswitch --GP--> preamp: NMOS pair 12 x 11/1 um a side --OP/ON--> latch: ----|-> OUTP
 350 ohm INN -R-+-> trans-   --GN-->  res_high_po loads, 700 fF MIM C_L    ^         StrongARM  |-> OUTN
                |   mission gates     tail 200 uA <- VBT                   |         + SR latch |
                |      ^ CAL                       trim current into OP/ON |         CLK gated  |
 IBIAS 10 uA -->+-> bias: diode + follower  -VBD-> trimdac: sign + 6-bit magnitude, half     | by PD
                |   start-up window, PD opens  -VBT-> unit during CAL (63 + 1/2 units, 0.48 uA)|
                +--------------^ PD -----------------^ TS, TM5..TM0, CAL ----------^ CLK -----+
                               |                     |
           pd_req, rst_n, clk --> gustwake_cal (rtl/): 2-flop sync, 16 settle cycles, sign then
                   hyst[1:0] -->  6-bit SAR, 7 votes a step, ready; in run the code -+ h  <-- dec = OUTP
```

gustwake_dual is two of the channels above (input switches, preamp, trim DAC, latch) on one bias
block, PD and CLK shared, with gustwake_cal_dual (one sequencer, a search engine a channel) as its
logic.

| block | file | what it does |
|---|---|---|
| gustwake_bias | spice/gustwake_bias.spice, drawn by layout/bias.py | a diode of 36 units on IBIAS whose gates a native follower drives from its drain (a beta helper), so the lines settle in a time set by that loop, with one channel's load or two; VBD (trim units) through a noise filter that a start-up window shorts for about 0.5 us; a mirrored branch makes VBT (tail); in PD a series switch opens the diode branch, a PMOS the follower's drain, and clamps pull the lines to VSS; diode and branch units interleaved in one array in a ring of dummies |
| gustwake_inswitch | spice/gustwake_inswitch.spice, drawn by layout/inswitch.py | three transmission gates (native nfet_03v3_nvt and pfet_01v8_lvt): INP-GP, INN-GN (open in CAL), GP-GN (closed in CAL), break before make; S1 and S2 mirrored about the axis, S3 on it |
| gustwake_preamp | spice/gustwake_preamp.spice, drawn by layout/preamp.py | resistively loaded nfet_01v8 pair, gain about 9 at tt, 700 fF MIM on each output; the pair a two-dimensional common centroid |
| gustwake_trimdac | spice/gustwake_trimdac.spice (typed out by spice/gen_trimdac.py), drawn by layout/trimdac.py | 63 unit sinks, binary-weighted, each bit switched to OP, ON or VDD; half unit during CAL; each bit's units symmetric about the array's centre, in a ring of dummies |
| gustwake_latch | spice/gustwake_latch.spice, drawn by layout/latch.py | PD gate at the CLK pin, StrongARM latch, NAND SR latch, output inverters; mirrored about its axis, the input pair interleaved |
| gustwake | spice/gustwake.spice, drawn by layout/top.py | the top: the five blocks of one channel; from the pins INP, INN up through the switches, the preamp (turned, its capacitors up) and the latch to OUTP, OUTN at the top edge, the trim DAC on its side beside them, the bias on the right; OP/ON, GP/GN and INP/INN as matched pairs, VBT and VBD between VSS shields, code and control lines on m2 in their own gap |
| gustwake_dual | spice/gustwake_dual.spice, drawn by layout/top.py | the two-channel top: channel A, the bias at the centre, channel B the mirror image of A, VBT and VBD fed from the bias's axis on equal lengths to both |
| gustwake_cal | rtl/gustwake_cal.sv (rtl/gustwake_cal_seq.sv, rtl/gustwake_cal_engine.sv), rtl/cosim/gustwake_cal_cosim.v | the calibration logic: the sequencer with one search engine, and its co-simulation wrapper |
| gustwake_cal_dual | rtl/gustwake_cal_dual.sv, rtl/cosim/gustwake_cal_dual_cosim.v | the sequencer with two engines, for the two-channel top |
| gustwake_model | model/gustwake_model.sv | the real-number model of the macro for Icarus: offset, noise in every decision, the 127 trim steps settling through the preamp's output pole, delay t0 + tau ln(V_swing / (A V_in)) |

The macro is 201.91 x 191.50 um (38665 um^2), the two-channel top 320.31 x 191.50 um (61338
um^2); INP, INN, the code, CAL and IBIAS leave at the bottom edge, VDD, VSS, CLK, PD, OUTP and
OUTN at the top (the datasheet's pin map, from the LEFs of `make lef`; xschem symbols in xschem/).
Ports of the macro: `VDD VSS INP INN IBIAS CLK PD CAL TS TM5 TM4 TM3 TM2 TM1 TM0 OUTP OUTN`.
OUTP = 1 means V(INP) > V(INN) + threshold; TS = 1 raises the threshold by TM LSBs. The logic
drives PD, CAL and the code; the user reads OUTP on rising clock edges while ready = 1. Ports of
the two-channel top: `VDD VSS IBIAS CLK PD`, then for x = A, B: `INP_x INN_x CAL_x TS_x TM5_x ..
TM0_x OUTP_x OUTN_x`. The logic's hyst (hyst_a, hyst_b in the two-channel logic), sampled at the
end of settle, sets h = 0, 1, 2 or 4 LSB: in run the code is t_run - h after OUTP = 1 and
t_run + h after OUTP = 0, a window of 2h LSB about the calibrated threshold (at hyst = 3: 1.99 to
2.65 mV at a run code of 0 over the four corners; narrower within h of the end codes).

## Results

Every row of the locked limits at every corner it is held at, from one run: `.ci/run` on a fresh
clone of commit 1faa939 with an empty HOME, 2026-12-26, ended 08:34 UTC, 8 idle cores (`make
check`: `signoff run` on the eight configurations side by side). `signoff/gustwake.toml` ended
SIGNOFF PASS: 33 of 33 binding rows met (22 of the locked limits, 11 of the project's own), both
stretch rows met, the four planted faults caught; the five drawn blocks' and both tops'
configurations each ended SIGNOFF PASS. Each figure is **extracted**: the macro drawn from its
pins inward, every whole-macro bench on the top's C-only extraction (the five blocks and the
wiring between them), the block benches that wire blocks by hand with the top's extracted wiring
as bench capacitors; the kit's buffers and inverters around the macro in the benches stay
schematic, which is why signoff prints "met on the schematic" under these rows. The model's rows
compare the **model** with those. Corners: tt (1.8 V, 27 C); ss_cold (1.62 V, -40 C); ss_hot
(1.62 V, 125 C); ff_hot (1.98 V, 125 C). A dash is a corner the row is not held at.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| residual_offset: \|threshold\| after calibration, worst of 8 mismatch seeds (mV) | <= 0.5 | 0.137 | 0.105 | 0.199 | 0.167 | met |
| preamp_noise: input-referred rms noise of the preamp (uV) | <= 100 | 49.2 | 37.9 | 54.2 | 67.3 | met |
| decision_delay: clock edge to decision at 1 mV (ns) | <= 5 | 0.811 | 1.263 | 1.397 | 0.686 | met |
| wakeup_time: power-down release to first calibrated decision (us) | <= 4 | 3.425 | 3.425 | 3.425 | 3.425 | met |
| supply_current: average VDD current at 20 MHz (uA) | <= 320 | 260.6 | - | - | - | met |
| powerdown_current: VDD current in power-down, clock running (uA) | <= 2 | - | - | - | 0.092 | met |
| model_delay_agreement: model against transistors, delay at 1 mV, worse edge (%) | <= 15 | 1.52 | 0.71 | 1.49 | 1.80 | met (model) |
| residual_offset_stretch (mV) | <= 0.25 | 0.137 | 0.105 | 0.199 | 0.167 | met |
| preamp_noise_stretch (uV) | <= 70 | 49.2 | 37.9 | 54.2 | 67.3 | met |
| offset_before_trim: sigma of the offset at code 0, 8 seeds (mV) | reported | 1.140 | 0.901 | 1.081 | 1.740 | reported |
| latch_noise_referred: latch noise over preamp gain, reset noise included (uV) | reported | 30.2 | 21.1 | 35.1 | 48.9 | reported |
| preamp_gain: differential DC gain, loaded | >= 6 | - | 10.64 | - | - | met |
| noise_share: share of preamp output noise from loads and trim (%) | <= 30 | 11.53 | 10.99 | 11.28 | 12.52 | met |
| trim_range: smaller of the shifts at the end codes (mV) | >= 12 | 16.56 | 15.76 | 20.97 | 18.34 | met |
| trim_step: largest shift between adjacent codes (mV) | <= 0.4 | 0.266 | 0.254 | 0.338 | 0.295 | met |
| function_typical: wrong or missing decisions (count) | <= 0 | 0 | - | - | - | met |
| function_corners: wrong or missing decisions (count) | <= 0 | 0 | 0 | 0 | 0 | met |
| function_dual_typical: both channels, A at hyst = 3 (count) | <= 0 | 0 | - | - | - | met |
| function_dual_corners: both channels, A at hyst = 3 (count) | <= 0 | 0 | 0 | 0 | 0 | met |
| wakeup_time_dual: release to the first calibrated decision of both channels (us) | <= 4 | 3.425 | 3.425 | 3.425 | 3.425 | met |
| bias_loop_stability: phase margin of the bias's follower loop, least of four cases (deg) | >= 45 | 61.2 | 82.0 | 68.0 | 54.5 | met |
| logic_bench: failed checks around the model (Icarus) | <= 0 | 0 | - | - | - | met |
| logic_reset: outputs unknown after reset (Icarus) | <= 0 | 0 | - | - | - | met |
| logic_setup_slack: both logic tops, slow and fast Liberty, 5 % derate (ns) | >= 0 | 4.515 | - | - | - | met |
| logic_hold_slack: both logic tops, slow and fast Liberty, 5 % derate (ns) | >= 0 | 0.098 | - | - | - | met |
| logic_route: router violations, both logic tops | <= 0 | 0 | - | - | - | met |

The project's own rows in `signoff/gustwake.toml` (not locked; each gates CI like a locked row),
from the same run:

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| switch_ron: largest on-resistance of the input switches (ohm) | <= 350 | 119.9 | 126.9 | 179.6 | 128.5 |
| tail_margin: the tail's VDS above VDSAT at full code (mV) | >= 0 | 143.0 | 113.9 | 149.4 | 175.4 |
| latch_errors: wrong decisions of the latch alone, both common modes | <= 0 | 0 | 0 | 0 | 0 |
| vbd_settle: VBD's distance from its final value at the first magnitude vote (mV) | <= 0.5 | 0.017 | 0.043 | 0.056 | 0.036 |
| vbd_settle_dual: the same with two channels' loads on one bias (mV) | <= 0.5 | 0.048 | 0.157 | 0.146 | 0.007 |
| preamp_gain_all: the preamp's gain at every corner | >= 6 | 8.91 | 10.64 | 8.79 | 7.09 |
| hyst_settle: part of an 8 LSB hysteresis step left at the next decision (LSB) | <= 0.25 | 0.064 | 0.167 | 0.217 | 0.022 |
| step_asymmetry: difference of the clocked steps around code 0 (mV) | <= 0.05 | 0.008 | 0.012 | 0.010 | 0.012 |
| crosstalk: shift of channel B's threshold with channel A flipping on the same edges (uV) | <= 50 | 8 | 2 | 10 | 0 |
| dual_supply: two-channel top's VDD current at 20 MHz (uA) | <= 640 | 486.2 | - | - | - |
| dual_powerdown: two-channel top in power-down, clock running (uA) | <= 2 | - | - | - | 0.158 |

The bias block's follower makes a feedback loop; the locked row bias_loop_stability holds its
phase margin (the biasloop bench: the loop gain from an AC current into the follower's drain node
nd, window open and closed, one and two channels' loads and the tops' wiring, read from nets
labelled in the layout only). The crosstalk row is a shift of channel B's threshold found by B's
own decisions to 1 uV, with channel A flipping on the same edges against A held; the two searches
with A held differ by 0 to 8 uV in this run (the figure's resolution), and the same deck at a 0.2 ns
largest step moved the figures by up to 18 uV (design notes, 73). The thinnest margin of the
project's rows is the hysteresis step left at ss_hot, 0.217 against 0.25 LSB (design notes, 70);
of the stretch rows, the preamp's noise at ff_hot, 67.3 uV against 70 uV, the price of the smaller load
capacitors that bought that step. The calibration's seeds draw other mismatch on the top's flat
extraction than on the blocks wired by the top's schematic (the devices come in another order),
so per-seed figures (offset before trim, residual) do not compare seed for seed with the earlier
runs'.

The drawn blocks and both tops, each in a configuration of kind analog with its one locked row,
from the same run (extracted; DRC clean in KLayout and in Magic's full rules, LVS matched; the
tops' LEFs checked):

| configuration | row | tt | ss_cold | ss_hot | ff_hot | area | verdict, time |
|---|---|---|---|---|---|---|---|
| signoff/gustwake_top.toml | delay_drawn (ns, <= 5) | 0.811 | 1.263 | 1.397 | 0.686 | 38665 um^2 | SIGNOFF PASS, 345 s; LEF; layout fault caught by LVS |
| signoff/gustwake_dual.toml | dual_delay_drawn (ns, <= 5) | 0.857 | 1.368 | 1.470 | 0.714 | 61338 um^2 | SIGNOFF PASS, 590 s; LEF |
| signoff/gustwake_preamp.toml | preamp_noise_drawn (uV, <= 100) | 49.7 | 38.2 | 55.1 | 68.1 | 3995 um^2 | SIGNOFF PASS, 61 s; layout fault caught by LVS |
| signoff/gustwake_latch.toml | latch_delay_drawn (ns, <= 5) | 0.940 | 2.116 | 1.830 | 0.724 | 341 um^2 | SIGNOFF PASS, 130 s |
| signoff/gustwake_trimdac.toml | trim_step_drawn (mV, <= 0.4) | 0.266 | 0.254 | 0.338 | 0.295 | 4933 um^2 | SIGNOFF PASS, 353 s |
| signoff/gustwake_inswitch.toml | switch_ron_drawn (ohm, <= 350) | 119.9 | 126.9 | 179.6 | 128.5 | 684 um^2 | SIGNOFF PASS, 16 s; layout fault caught by LVS |
| signoff/gustwake_bias.toml | bias_settle_drawn (mV, <= 0.5) | 0.018 | 0.125 | 0.088 | 0.022 | 5976 um^2 | SIGNOFF PASS, 179 s |

Offset before trim: the sigma over 8 seeds is 0.91 to 1.53 mV in this run. Over the 32 seeds of
the mismatch record (doc/mismatch.md, at commit 1ea3a5a, before the bias's follower) it is
0.950 mV at ss_hot and 1.385 mV at ff_hot; the 8-seed figures of earlier runs that read higher
(up to 2.08 mV) came from which draws the first eight seeds are (design notes, 37).
The last run with every block schematic (`--schematic`) was at f6dbfd8, before the drawn blocks'
own and the bias's later changes; doc/design-notes.md gives the comparisons made then.

The latch's row is taken at the lowest and highest common mode the preamp gives (VDD - 0.80 V
and VDD - 0.47 V); the worse is the lower one. Trim LSB (mean step, trim bench, same run): 0.263,
0.250, 0.333 and 0.291 mV at tt, ss_cold, ss_hot and ff_hot. Hysteresis windows at a run code of
0 (trim bench, same run): 0.524, 1.047 and 2.094 mV at hyst = 1, 2, 3 at tt; 0.663, 1.325 and
2.650 mV at ss_hot, the widest.

The model (modelcheck bench, same run), fitted at each corner from block and macro simulations of
that run, the top's extraction named in its log: decision delay at 1 mV within 1.80 % of the
transistors' on either edge of OUTP; the 8 LSB hysteresis step's part left at the next decision
within 0.0004 LSB of the transistors' on the same netlist (0.2155 against 0.2158 LSB at ss_hot); over 1000
calibrations a corner with noise in every vote (43.5 to 83.4 uV, the latch's reset noise included),
every residual within 0.25 mV (largest 0.247 mV, ff_hot), and for two channels (1000 wake-ups, the
worse channel) every residual within 0.25 mV (largest 0.242 mV mV). The four planted faults of
`signoff/gustwake.toml`, each caught (faults check, same run): trim_unit_length_slip (the trim
unit 1.2 um long, in the netlist's generator, which the layout script reads too; the build
redraws the trim DAC) by trim_step, 20.8 mV; tail_unit_width_slip (the bias's tail unit XMD typed
ten times wide in its schematic and its layout script; the build redraws the bias) by
preamp_gain: the preamp's gain, the model's GAIN, falls from 10.64 to 1.48 at ss_cold; early_ready
(logic) by logic_bench, 2185 failed checks; hysteresis_sign_swap (logic) by logic_bench, 2266. The
layout faults are caught by LVS in their own configurations: the drawn preamp's (a via missing on
OP), the input switches' (S1P's gate via missing) and the single top's (the via stack from the
latch's VDD rail to the VDD strap left out, so 16 PMOS bodies and sources sit off VDD). The logic through the stock flow: 536 instances (gustwake_cal) and 901
(gustwake_cal_dual), no router violation, setup slack 4.515 ns (the bound on pd_req's wiring),
hold slack 0.098 ns.

Records made outside CI, each naming its run; all were made before the tops were drawn (and
before the preamp's 700 fF capacitors), on the netlists each names, and none was rerun since:
- doc/crossings.md: each block's shortest bench at six crossings of the specification's ranges
  (`make crossings` at 8f67f18): every row met, no void run; the hysteresis step 0.217 LSB at most,
  the bias loop 54.9 degrees at least, VBD 0.041 mV at most from its final value with two channels.
- doc/mismatch.md: the calib bench over 32 seeds at ff_hot and ss_hot.
- doc/dualcal.md: both channels of the two-channel top calibrated with mismatch, 8 seeds at
  ss_hot and ff_hot (`make dualcal` at bf82fe4): every channel within 0.25 mV after
  calibration, worst 0.181 mV (ss_hot, seed 6, channel A); raw sigma 0.81 to 1.44 mV.
- doc/bigoffset.md: calibration of offsets of about +12 and -7 mV set by a bench current sink on a
  preamp output, so the search keeps the trim DAC's largest bits, 3 seeds at ss_hot and ff_hot
  (`make bigoffset` at 18bb8aa): codes -35 to -44 and +21 to +28 found, every residual within
  0.131 mV.
- doc/drift.md: the calibrated threshold carried between -40 and 125 C (ss_cold and ss_hot), each
  seed waking at one temperature with the code found at the other in override (`make drift` at
  b63c5b9, 8 seeds): the threshold moved by at most 0.293 mV (1.8 uV/C, the seed with the largest
  code, -5); the datasheet states the recalibration condition (a wake-up after the die moves by
  more than 50 C, for codes up to about 17).
- doc/yield.md: the model's calibration yield and one noisy transistor calibration at ff_hot
  replayed on the model (`make noisecal`).
- doc/plots/: the datasheet's curves (trim transfer, delay against overdrive, noise density,
  yield), the calibration at tt, VBD and VBT waking at ss_cold and ff_hot with one and two
  channels' loads, the layouts of the blocks and both tops, the tops' symbols.

## Commands

Set-up on a fresh machine (Debian 13 with the tools of this workplace: ngspice 45, Verilator,
Icarus, Magic, netgen, KLayout, OpenROAD and Yosys with the OpenROAD flow scripts at
`$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and `signoff`) is done by the commands
themselves; `.ci/run` installs jq and python3-venv from Debian, and the Python packages the
project imports (numpy, pytest, gdstk, and matplotlib for the plots) come from PyPI into a virtual
environment under build/ (`make pydeps`), from which every Python step, the benches' scripts and
the command benches run. `PDK_ROOT` defaults to /opt/pdk.

The main job, the whole macro waking, calibrating and deciding at tt, printing its progress while
ngspice runs, then the trim code it found and every decision read with ready = 1:

    make main

The tests, the command that CI runs (`.ci/run` installs the apt and Python packages first, then
calls it):

    make check

It builds the Verilator models for d_cosim, the drawn blocks' and tops' layouts (`make gds`) and
the tops' LEFs (`make lef`), runs the calibration
logic's benches in Icarus (`make logic-check`: the bench around the model, with the two-channel
logic's, and the reset test), pytest, and `signoff run` on every configuration in `signoff/` (the
drawn blocks' and tops' beside the whole macro's, which also runs the modelcheck, logic and flow command
benches), and fails if any ends in SIGNOFF FAIL or SIGNOFF ERROR. Other targets: `make model`
(modelcheck at the four corners), `make flow` (both logic tops through the stock OpenROAD flow,
about 6 min), `make noisecal`, `make crossings`, `make mismatch`, `make dualcal`, `make
bigoffset`, `make drift` (the records above), `make datasheet-plots`, `make bias-plots`, `make
layout-plots`, `make symbol-plots` (the tops' xschem symbols), `make pin-map` (the datasheet's pin
map from the LEFs), `make plot` (the calibration plot), `make sizing` (the sizing tables). The
datasheet's tables are printed into it from a run by `scripts/datasheet_tables.py`.

CI time: 39 min 28 s for `.ci/run` on a fresh clone of commit 1faa939 (the README run) with an
empty HOME, 2026-12-26, ended 08:34 UTC, 8 idle cores (make check 2367 s). Inside it, run side by
side, each configuration's time: `signoff/gustwake.toml` 2298 s (its benches about 2210 s, the
four faults 80 s), `signoff/gustwake_dual.toml` 590 s, `signoff/gustwake_trimdac.toml` 353 s,
`signoff/gustwake_top.toml` 345 s, `signoff/gustwake_bias.toml` 179 s,
`signoff/gustwake_latch.toml` 130 s, `signoff/gustwake_preamp.toml` 61 s,
`signoff/gustwake_inswitch.toml` 16 s. It is within the 40-minute bound with little to spare,
and not reliably: the same `.ci/run` on a fresh clone of 216cbe0 (the circuits and benches of
1faa939; the commits between change documents and a docstring), ended 09:18 UTC, was green with
values.csv equal figure for figure but took 41 min 50 s (make check 2509 s, `signoff/gustwake.toml`
2433 s, 306 CPU-minutes against 285), over the bound. The
run before it, at 10c702b, took 44 min 9 s: signoff starts a configuration's benches in the order
of the rows that read them, and the crosstalk deck, then read by a row near the end, started
1816 s in and held the last minutes alone; the two-channel rows now lead the project's own rows
(design notes, 73). On the extracted tops, run side by side with the others, one calib sample
took 194 to 264 s at ss_cold, ss_hot and ff_hot and 445 to 496 s at tt (the first eight, beside
every other configuration's start; 162 s at tt outside CI), the dual bench 356 to 376 s a corner (its two
calibrating wake-ups; 317 s at tt outside CI), crosstalk 526 to 571 s, dual_power about 220 s,
biasup about 180 s, hystep about 75 s. The dummy rings of the trim DAC and the bias are drawn as
few devices as the kit's models allow, since every dummy is a transistor in every whole-macro
simulation (design notes, 62). The large-offset, drift and two-channel calibration runs stay make
targets.

## Sign-off

This project needs `signoff`, the sign-off command of the workplace, on PATH. It runs every bench
of `signoff/gustwake.toml` at the locked corners (tt; ss at 1.62 V and -40 C; ss at 1.62 V and
125 C; ff at 1.98 V and 125 C), with eight fixed mismatch seeds for the calibration, and holds each
figure to the locked limits (`signoff/gustwake.limits.toml`, an equal copy of the locked file);
the drawn blocks' and tops' configurations add DRC, LVS and extraction, and the tops' their LEF.
Only a run whose last line is SIGNOFF PASS is signed off.

A drawn block's own configuration holds one row on that block alone, read from an operating point
or a short transient on a C-only extraction (the kit's guidance): that row sees the drawing
through its devices alone, and where it is read from an operating point any drawing that passes
LVS repeats the schematic's figure. The wiring is judged by the whole-macro rows of
`signoff/gustwake.toml`, which simulate the drawn tops' extractions. Each top's configuration
(`signoff/gustwake_top.toml`, `signoff/gustwake_dual.toml`) holds the decision delay on that top
alone, and its LEF.

SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which also lists every
part of the specification not built yet; CI prints that list, which is empty.

## Documents

- doc/datasheet.md: the datasheet: pins and the pin map of both tops, modes, hysteresis, the two-channel top, timing,
  electrical characteristics at every corner, calibration yield, temperature drift, the logic's
  implementation, curves.
- doc/design.md: the design description: blocks, modes, hysteresis, the two channels on one bias,
  budgets, benches, the drawn blocks, the model, the logic's benches and flow.
- doc/design_review.rst: each finding of the design reviews, its severity, the fix and the test
  or run that covers it.
- doc/design-notes.md: each design failure met, with its cause and fix.
- doc/crossings.md, doc/mismatch.md, doc/dualcal.md, doc/bigoffset.md, doc/drift.md,
  doc/yield.md: the records outside CI.
- sizing/README.md: the sizing tables.
