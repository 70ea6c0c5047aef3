# gustwake: calibrated low-noise clocked comparator, sky130A

gustwake is a clocked comparator macro on sky130A (1.8 V devices) for the threshold decision of
load-cell and strain-bridge limit channels on sensor-interface chips that are powered down
between bursts. It takes a bridge's differential output at 0.9 V common mode through up to 350 ohm
a side and makes one decision per rising edge of a 20 MHz clock. Its input offset is removed on
every wake-up by its own calibration logic, which isolates the inputs, shorts the pair's gates and
searches a signed 6-bit trim code, so the threshold lands within 0.5 mV of zero with no trim set
at test, from -40 to 125 C and 1.62 to 1.98 V. The macro is a resistively loaded NMOS preamp
with 700 fF output capacitors (its rms noise set by kT/C), a StrongARM latch with an SR output
latch, a current trim DAC at the preamp's loads with a half unit during calibration, transmission
gate input switches and a bias block fed from an outside 10 uA current; the logic is synthesisable
SystemVerilog. In run the logic can add a hysteresis of 1, 2 or 4 trim steps each side of the
calibrated threshold; a two-channel top (gustwake_dual) puts two channels on one bias block.

Every figure below names its source: **extracted** (the macro drawn from its pins inward: the
top's C-only extraction, which holds all five drawn blocks and the wiring between them),
**schematic**, or **model** (the
real-number model, model/gustwake_model.sv, with parameters fitted from block simulations of the
same run and corner), and the run that made it.

## Main figures

The specification's rows, worst over the four corners (tt: 1.8 V, 27 C; ss_cold: ss, 1.62 V,
-40 C; ss_hot: ss, 1.62 V, 125 C; ff_hot: ff, 1.98 V, 125 C), from the run named under
Electrical characteristics:

| row | limit | worst | where | source |
|---|---|---|---|---|
| residual offset after calibration, 8 mismatch seeds a corner | <= 0.5 mV | 0.199 mV | ss_hot, seed 7 | extracted, logic in d_cosim |
| preamp input-referred noise (estimate from .noise) | <= 100 uV | 67.3 uV | ff_hot | extracted |
| decision delay at 1 mV, worse edge | <= 5 ns | 1.397 ns | ss_hot | extracted |
| decision delay at 1 mV, the single top's own configuration | <= 5 ns | 1.397 ns | ss_hot | extracted |
| decision delay at 1 mV, both channels on the same edges, two-channel top's own configuration | <= 5 ns | 1.470 ns | ss_hot | extracted |
| wake-up to the first calibrated decision | <= 4 us | 3.425 us | every corner | extracted, logic in d_cosim |
| supply current, 1.8 V, 27 C, 20 MHz | <= 320 uA | 260.6 uA | tt | extracted |
| power-down current, 1.98 V, 125 C | <= 2 uA | 0.092 uA | ff_hot | extracted |
| model delay at 1 mV against the transistors | <= 15 % | 1.80 % | ff_hot, OUTP falling | model against extracted |
| residual offset, stretch | <= 0.25 mV | 0.199 mV | ss_hot | extracted |
| preamp noise, stretch | <= 70 uV | 67.3 uV | ff_hot | extracted |
| two-channel top: wrong or missing decisions, A at hyst = 3 | 0 | 0 | every corner | extracted, logic in d_cosim |
| two-channel top: wake-up of both channels | <= 4 us | 3.425 us | every corner | extracted, logic in d_cosim |
| two-channel top: supply current, 20 MHz (project row) | <= 640 uA | 486.2 uA | tt | extracted |
| two-channel top: power-down current (project row) | <= 2 uA | 0.158 uA | ff_hot | extracted |
| two-channel top: crosstalk, shift of B's threshold with A flipping (project row) | <= 50 uV | 10 uV | ss_hot | extracted |
| calibration yield within 0.5 mV, model, 1000 draws a corner, one and two channels | reported | 100 % | every corner | model |

## Pins

The macro (spice/gustwake.spice):

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | bridge output, 0.9 V common mode, source up to 350 ohm a side |
| IBIAS | current in | 10 uA into the macro from a PMOS mirror on VDD; no current in power-down |
| CLK | logic in | 20 MHz; a decision on each rising edge |
| PD | logic in | 1: power-down (bias off, latch at rest, CLK gated at the pin) |
| CAL | logic in | 1: inputs isolated, the pair's gates shorted, half unit on |
| TS, TM5..TM0 | logic in | trim code, sign-magnitude: t = (2 TS - 1) TM; t > 0 raises the threshold |
| OUTP, OUTN | logic out | OUTP = 1 when V(INP) > V(INN) + threshold; held between decisions and in power-down |

Pin map of both tops, from their LEFs (`make lef`, then `make pin-map`, which writes these
tables with scripts/lef_pins.py): each pin's side of the cell and the centre of its shape along
that side, from the cell's lower left corner. Pins in the .subckt's order, which is the LEF's;
INP/INN and OUTP/OUTN sit on one channel's axis, the code lines in a group of their own. The
xschem symbols (xschem/gustwake.sym, xschem/gustwake_dual.sym, hand-written) carry the pins in
the same order and on the same sides; they place the macro in a schematic whose netlist
includes spice/gustwake.spice or the extracted macro.

<!-- pin map: gustwake -->
gustwake: 201.910 x 191.505 um

| pin | side | position (um) | layer | direction |
|---|---|---|---|---|
| VDD | top | 5.00 | m4 | power |
| VSS | top | 1.00 | m4 | ground |
| INP | bottom | 28.00 | m4 | input |
| INN | bottom | 31.99 | m4 | input |
| IBIAS | bottom | 114.20 | m3 | input |
| CLK | top | 38.60 | m2 | input |
| PD | top | 40.00 | m2 | input |
| CAL | bottom | 54.80 | m2 | input |
| TS | bottom | 55.40 | m2 | input |
| TM5 | bottom | 57.20 | m2 | input |
| TM4 | bottom | 56.60 | m2 | input |
| TM3 | bottom | 56.00 | m2 | input |
| TM2 | bottom | 53.00 | m2 | input |
| TM1 | bottom | 53.60 | m2 | input |
| TM0 | bottom | 54.20 | m2 | input |
| OUTP | top | 27.28 | m2 | output |
| OUTN | top | 32.72 | m2 | output |
<!-- end pin map -->

![gustwake symbol](plots/symbol_gustwake.png)

<!-- pin map: gustwake_dual -->
gustwake_dual: 320.305 x 191.505 um

| pin | side | position (um) | layer | direction |
|---|---|---|---|---|
| VDD | top | 5.00 | m4 | power |
| VSS | top | 1.00 | m4 | ground |
| IBIAS | bottom | 114.20 | m3 | input |
| CLK | top | 38.60 | m2 | input |
| PD | top | 40.00 | m2 | input |
| INP_A | bottom | 28.00 | m4 | input |
| INN_A | bottom | 31.99 | m4 | input |
| CAL_A | bottom | 54.80 | m2 | input |
| TS_A | bottom | 55.40 | m2 | input |
| TM5_A | bottom | 57.20 | m2 | input |
| TM4_A | bottom | 56.60 | m2 | input |
| TM3_A | bottom | 56.00 | m2 | input |
| TM2_A | bottom | 53.00 | m2 | input |
| TM1_A | bottom | 53.60 | m2 | input |
| TM0_A | bottom | 54.20 | m2 | input |
| OUTP_A | top | 27.28 | m2 | output |
| OUTN_A | top | 32.72 | m2 | output |
| INP_B | bottom | 292.30 | m4 | input |
| INN_B | bottom | 288.31 | m4 | input |
| CAL_B | bottom | 265.50 | m2 | input |
| TS_B | bottom | 264.90 | m2 | input |
| TM5_B | bottom | 263.11 | m2 | input |
| TM4_B | bottom | 263.70 | m2 | input |
| TM3_B | bottom | 264.31 | m2 | input |
| TM2_B | bottom | 267.31 | m2 | input |
| TM1_B | bottom | 266.70 | m2 | input |
| TM0_B | bottom | 266.11 | m2 | input |
| OUTP_B | top | 293.02 | m2 | output |
| OUTN_B | top | 287.58 | m2 | output |
<!-- end pin map -->

![gustwake_dual symbol](plots/symbol_gustwake_dual.png)

The calibration logic (rtl/gustwake_cal.sv), placed beside the macro in the user's digital:

| pin | direction | function |
|---|---|---|
| clk | in | the macro's CLK; every register takes the falling edge |
| rst_n | in | asynchronous assert, released on a falling edge |
| pd_req | in | asynchronous power-down request; one 2-flop synchroniser for both edges |
| dec | in | the macro's OUTP |
| trim_ovr, trim_ext[6:0] | in | 1: use trim_ext instead of searching; synchronous to clk, steady around its falling edge |
| hyst[1:0] | in | hysteresis in run: h = 0, 1, 2, 4 LSB for hyst = 0..3; sampled with trim_ovr at the end of settle and held until the next power-down; synchronous, known there |
| pd, cal, trim[6:0] | out | to the macro's PD, CAL, {TS, TM5..TM0} |
| ready | out | 1: OUTP is a calibrated decision on the bridge |

## Modes

| mode | pd | cal | trim | OUTP | left when |
|---|---|---|---|---|---|
| reset | 1 | 0 | 0 | held, ready = 0 | rst_n rises |
| power-down | 1 | 0 | last code | held, ready = 0 | the synchronised pd_req falls |
| settle | 0 | 1 | 0 | not valid | 16 cycles |
| search | 0 | 1 | trial codes | read by the logic | sign, then 6 magnitude bits, 7 votes each |
| first | 0 | 0 | found code | first decision on the bridge | one cycle |
| run | 0 | 0 | found code, -h after OUTP = 1, +h after OUTP = 0 | valid, ready = 1 | pd_req rises |
| override | trim_ovr = 1 at the end of settle: trim = trim_ext (with the same hysteresis in run), no search, ready as in run | | | | |

## Hysteresis

In run the logic drives t = t_run - h after a decision OUTP = 1 and t = t_run + h after OUTP = 0,
where t_run is the code found (or trim_ext) and h is set by hyst; the sum saturates at -63 and +63.
After OUTP = 1 the input must fall h LSB below the calibrated threshold to flip, after OUTP = 0 rise
h LSB above it: a window of 2h LSB centred on the calibrated threshold wherever |t_run| <= 63 - h.
The code changes on the falling edge after each decision; the first decision with ready = 1 is
taken at t_run itself. Window widths (extracted, the trim bench's DC thresholds at t_run + h and
t_run - h, the run named under Electrical characteristics), at a run code of 0:

| hyst | h | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 0 | 0 | none | none | none | none |
| 1 | 1 LSB | 0.524 mV | 0.498 mV | 0.663 mV | 0.582 mV |
| 2 | 2 LSB | 1.047 mV | 0.996 mV | 1.325 mV | 1.163 mV |
| 3 | 4 LSB | 2.094 mV | 1.992 mV | 2.650 mV | 2.324 mV |

Over run codes -59 to +59 the hyst = 3 window stays within 2.090 to 2.125 mV at tt (1.990 to
2.695 mV over all four corners). Near the end codes it narrows and shifts toward the middle: one
side stops at +-63, so at t_run = +61 the window is 6 LSB centred 1 LSB below the calibrated
threshold, at +62 5 LSB centred 1.5 LSB below, at +63 4 LSB (1.064 mV at tt) centred 2 LSB below;
mirrored for negative codes, and in general 2h - (|t_run| + h - 63) LSB for |t_run| > 63 - h. The
largest step, 8 LSB, settles for half a period before the next decision: 0.217 LSB of it is left
at ss_hot, 0.064 LSB at tt (extracted top, project row at most 0.25 LSB; Electrical
characteristics). Every other figure of this
datasheet is taken at hyst = 0.

## Two-channel top

gustwake_dual (spice/gustwake_dual.spice) is two channels of the macro on one bias block. PD, CLK
and IBIAS are shared; both channels wake together (the bias lines feed both tails and both trim
DACs). Pins: VDD, VSS, IBIAS, CLK and PD as above, then for each channel x = A, B: INP_x, INN_x,
CAL_x, TS_x, TM5_x..TM0_x, OUTP_x, OUTN_x, each as the single macro's pin. Its logic,
gustwake_cal_dual, has the single logic's pins with dec_a, dec_b, trim_ext_a, trim_ext_b, hyst_a,
hyst_b and trim_a, trim_b in place of dec, trim_ext, hyst and trim; one pd, cal and ready serve
both channels, which calibrate in the same 49 votes, and trim_ovr is shared.

<!-- generated: dual -->
*From `.ci/run` on a fresh clone of commit 1faa939 (2026-12-26, ended 08:34 UTC, 8 idle cores; the macro drawn, every whole-macro bench on the top's extraction); printed by scripts/datasheet_tables.py.*

| parameter | unit | source | tt | ss_cold | ss_hot | ff_hot | min | max |
|---|---|---|---|---|---|---|---|---|
| Wrong or missing decisions, both channels (96 checks) |  | extracted | 0 | 0 | 0 | 0 | 0 | 0 |
| Wake-up, pd_req release to the first calibrated decision of both | us | extracted | 3.425 | 3.425 | 3.425 | 3.425 | 3.425 | 3.425 |
| Channel B's threshold shift from channel A flipping, B at code +63 | uV | extracted | 8.000 | 2.000 | 10.00 | 0 | 0 | 10.00 |
| The same between two searches with A held (the figure's resolution) | uV | extracted | 8.000 | 0 | 2.000 | 0 | 0 | 8.000 |
| Channel B's threshold at code +63, A held | mV | extracted | 16.56 | 15.77 | 20.97 | 18.31 | 15.77 | 20.97 |
| Supply current at 20 MHz, both channels running | uA | extracted | 486.2 | - | - | 508.5 | 486.2 | 508.5 |
| Supply current in power-down, clock running | uA | extracted | 0.033 | - | - | 0.158 | 0.033 | 0.158 |
| Calibration yield within 0.5 mV, both channels, 1000 wake-ups | % | model | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| Residual offset, worse channel, largest of 1000 wake-ups | mV | model | 0.192 | 0.177 | 0.242 | 0.239 | 0.177 | 0.242 |
<!-- end generated -->

Crosstalk is read as a shift of channel B's threshold, found by B's own decisions to 1 uV, with
B at code +63 (every trim unit on its output, so VBD reaches it fully) and channel A flipping on
the same edges (its input, an 8 LSB hysteresis step and its latch) against A held; the row
(project, at most 50 uV) takes the largest difference over A's rising and falling flips and two
searches with A held, whose own difference is the run's resolution. The supply is the sum of two tails and two trim DACs on one bias branch: 486 uA at tt
against twice the single macro's 320 uA. Calibration of both channels with mismatch on
transistors: doc/dualcal.md.

## Timing

```
 pd_req  ~~~~~~~~\_________________________________________________________________/~~~~~~~~~~~~~
 pd      ~~~~~~~~~~~~~~~~\_________________________________________________________________/~~~~~
 cal     ________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_____________________
 trim    = last =========X= 0 ==============X==== trial codes =============X= found code ========
 ready   _____________________________________________________________________/~~~~~~~~~~~~\_____
 cycles          |  2-3  | settle 16  |  7  |      6 steps x 7 votes       |1 |    |  2-3  |     
```

Not to scale; every change of pd, cal, trim and ready is on a falling edge of CLK.

| interval | cycles of CLK | time at 20 MHz |
|---|---|---|
| pd_req falling to pd falling (synchroniser, then the next falling edge) | 2 to 3 | 0.10 to 0.15 us |
| settle (bias lines, preamp; cal = 1, trim = 0) | 16 | 0.80 us |
| search: sign, then six magnitude bits, 7 votes each | 49 | 2.45 us |
| first decision with cal = 0 and the found code, then ready rises | 1 | 0.05 us |
| pd_req falling to ready, at most | 69 | 3.45 us |
| pd_req rising to pd rising (any mode; a search is abandoned) | 2 to 3 | 0.10 to 0.15 us |
| OUTP after the rising edge of CLK at 1 mV | see the decision delay below | |

The first rising edge with ready = 1 reads a decision on the bridge, never the last calibration
vote. OUTP is valid from the decision delay after a rising edge until the next one.

## Electrical characteristics

IBIAS 10 uA; inputs at 0.9 V common mode through 350 ohm a side; CLK 20 MHz; OUTP and OUTN each
loading a kit inverter; the trim code 0 in run mode unless stated. Source "extracted": the top's
C-only extraction (all five blocks and the wiring between them); the block benches that wire
blocks by hand (preamp, trim, biasup, biasloop) carry the top's extracted wiring as bench
capacitors, and the switch bench runs the drawn switches alone. A dash is a corner the bench is not run
at.

<!-- generated: electrical -->
*From `.ci/run` on a fresh clone of commit 1faa939 (2026-12-26, ended 08:34 UTC, 8 idle cores; the macro drawn, every whole-macro bench on the top's extraction); printed by scripts/datasheet_tables.py.*

| parameter | unit | source | tt | ss_cold | ss_hot | ff_hot | min | max |
|---|---|---|---|---|---|---|---|---|
| Residual offset after calibration, worst of 8 seeds | mV | extracted | 0.137 | 0.105 | 0.199 | 0.167 | 0.105 | 0.199 |
| Offset before trim, sigma of 8 seeds | mV | extracted | 1.140 | 0.901 | 1.081 | 1.740 | 0.901 | 1.740 |
| Decision delay at 1 mV, OUTP rising | ns | extracted | 0.811 | 1.263 | 1.397 | 0.686 | 0.686 | 1.397 |
| Decision delay at 1 mV, OUTP falling | ns | extracted | 0.714 | 1.100 | 1.252 | 0.612 | 0.612 | 1.252 |
| Wake-up, pd_req release to the first calibrated decision | us | extracted | 3.425 | 3.425 | 3.425 | 3.425 | 3.425 | 3.425 |
| Supply current at 20 MHz, running | uA | extracted | 260.6 | - | - | 272.1 | 260.6 | 272.1 |
| Supply current in power-down, clock running | uA | extracted | 0.017 | - | - | 0.092 | 0.017 | 0.092 |
| Preamp input-referred noise, 1 kHz to 10 GHz (estimate) | uV rms | extracted | 49.17 | 37.87 | 54.23 | 67.27 | 37.87 | 67.27 |
| Latch noise referred to the input (estimate) | uV rms | extracted | 30.18 | 21.09 | 35.07 | 48.86 | 21.09 | 48.86 |
| Comparator noise a decision, root sum of both | uV rms | extracted | 57.87 | 43.46 | 64.74 | 83.40 | 43.46 | 83.40 |
| Preamp gain, full trim code |  | extracted | 8.909 | 10.64 | 8.788 | 7.094 | 7.094 | 10.64 |
| Preamp bandwidth | MHz | extracted | 33.67 | 28.01 | 24.29 | 40.72 | 24.29 | 40.72 |
| Trim range, smaller end | mV | extracted | 16.56 | 15.76 | 20.97 | 18.34 | 15.76 | 20.97 |
| Trim LSB, mean step | mV | extracted | 0.263 | 0.250 | 0.333 | 0.291 | 0.250 | 0.333 |
| Trim step, largest | mV | extracted | 0.266 | 0.254 | 0.338 | 0.295 | 0.254 | 0.338 |
| Half unit during calibration | mV | extracted | -0.124 | -0.120 | -0.155 | -0.134 | -0.155 | -0.120 |
| Clocked threshold at code 0 | mV | extracted | -0.012 | 0.006 | 0.012 | -0.042 | -0.042 | 0.012 |
| Clocked steps around code 0, difference | mV | extracted | 0.008 | 0.012 | 0.010 | 0.012 | 0.008 | 0.012 |
| Input switch on-resistance, largest | ohm | extracted | 119.9 | 126.9 | 179.6 | 128.5 | 119.9 | 179.6 |
| Preamp tail VDS above VDSAT | mV | extracted | 143.0 | 113.9 | 149.4 | 175.4 | 113.9 | 175.4 |
| Preamp output common mode | V | extracted | 1.221 | 1.009 | 0.918 | 1.432 | 0.918 | 1.432 |
| Model delay at 1 mV against the transistors, worse edge | % | model | 1.522 | 0.706 | 1.495 | 1.799 | 0.706 | 1.799 |
| Hysteresis window at a run code of 0, hyst = 1 (2 LSB) | mV | extracted | 0.524 | 0.498 | 0.663 | 0.581 | 0.498 | 0.663 |
| Hysteresis window at a run code of 0, hyst = 2 (4 LSB) | mV | extracted | 1.048 | 0.996 | 1.325 | 1.161 | 0.996 | 1.325 |
| Hysteresis window at a run code of 0, hyst = 3 (8 LSB) | mV | extracted | 2.094 | 1.990 | 2.649 | 2.321 | 1.990 | 2.649 |
| Hysteresis window, hyst = 3, least over run codes -59 to +59 | mV | extracted | 2.091 | 1.988 | 2.644 | 2.316 | 1.988 | 2.644 |
| Hysteresis window, hyst = 3, largest over run codes -59 to +59 | mV | extracted | 2.125 | 2.026 | 2.694 | 2.350 | 2.026 | 2.694 |
| Hysteresis window, hyst = 3, at a run code of +63 | mV | extracted | 1.064 | 1.014 | 1.349 | 1.177 | 1.014 | 1.349 |
| Hysteresis step (8 LSB) left at the next decision | LSB | extracted | 0.064 | 0.167 | 0.217 | 0.022 | 0.022 | 0.217 |
| The same step in the model, fitted to the transistors' step | LSB | model | 0.063 | 0.167 | 0.216 | 0.022 | 0.022 | 0.216 |
| Latch reset noise referred to the input (estimate, in the latch row) | uV rms | extracted | 14.08 | 8.717 | 16.28 | 28.48 | 8.717 | 28.48 |
| VBD from its final value at the first magnitude vote, one channel | mV | extracted | 0.017 | 0.043 | 0.056 | 0.036 | 0.017 | 0.056 |
| VBD from its final value at the first magnitude vote, two channels | mV | extracted | 0.048 | 0.157 | 0.146 | 0.007 | 0.007 | 0.157 |
| Bias loop phase margin, least of four cases | deg | extracted | 61.16 | 82.04 | 67.99 | 54.47 | 54.47 | 82.04 |
<!-- end generated -->

## Calibration yield (model)

1000 wake-ups a corner of the calibration logic beside the model, each with an offset before trim
drawn from N(0, 1.385 mV) and the comparator's noise in every vote; the residual is the threshold
at the code found. The model's parameters are fitted from the same run's block simulations at
that corner (modelcheck bench; the record with a noisy transistor calibration beside the model is
doc/yield.md).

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

![calibration yield](plots/yield_histogram.png)

## Calibration logic

rtl/gustwake_cal.sv (a sequencer, rtl/gustwake_cal_seq.sv, with one search engine,
rtl/gustwake_cal_engine.sv) and rtl/gustwake_cal_dual.sv (the same sequencer with two engines)
through the kit's stock OpenROAD flow on sky130hd (flow/config.mk, flow/config_dual.mk, their
constraint files): 20 MHz, the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners, a 5 % derate early and late. The setup figure is set by the 5 ns bound on pd_req's wiring
into its synchroniser; the worst clocked path, trim_ext into the trim register through the
hysteresis adder, has 5.44 ns (single) and 5.11 ns (dual) of slack at the slow corner (the flow's
timing reports of a run of scripts/flow.sh outside CI, the same logic).

<!-- generated: logic -->
*From `.ci/run` on a fresh clone of commit 1faa939 (2026-12-26, ended 08:34 UTC, 8 idle cores; the macro drawn, every whole-macro bench on the top's extraction); printed by scripts/datasheet_tables.py.*

| check | figure | bench |
|---|---|---|
| Self-checking bench around the model: failed checks | 0 | logic |
| Reset test: outputs unknown | 0 | logic |
| Worst setup slack, both tops, slow and fast, 5 % derate (ns) | 4.515 | flow |
| Worst hold slack, both tops, slow and fast, 5 % derate (ns) | 0.098 | flow |
| Router violations, both tops | 0 | flow |
| gustwake_cal: setup slack (ns) | 4.515 | flow |
| gustwake_cal: hold slack (ns) | 0.124 | flow |
| gustwake_cal: instances | 536 | flow |
| gustwake_cal_dual: setup slack (ns) | 4.520 | flow |
| gustwake_cal_dual: hold slack (ns) | 0.098 | flow |
| gustwake_cal_dual: instances | 901 | flow |
<!-- end generated -->

## Layout

The macro is drawn from its pins inward. Each of the five blocks is a short gdstk script in
layout/ on the kit's Magic device generators, and layout/top.py assembles both tops from the
drawn blocks (layout/gds.py writes them all); each block and each top is clean in KLayout's and in
Magic's full DRC rules and matched by netgen LVS in its own configuration
(signoff/gustwake_NAME.toml, signoff/gustwake_top.toml, signoff/gustwake_dual.toml), and each
top has a LEF from Magic (`make lef`). A block's own row is read on that block's C-only
extraction; every whole-macro row on the top's. Areas are the GDS bounding boxes.

| cell | size | area | drawn |
|---|---|---|---|
| gustwake | 201.91 x 191.50 um | 38665 um^2 | one channel: from INP, INN at the bottom edge up through the switches, the preamp (turned 180 degrees, its capacitors up) and the latch to OUTP, OUTN at the top edge; the trim DAC on its side right of the preamp, its code pins down a gap of their own to the bottom edge; the bias on the right; OP/ON, GP/GN and INP/INN as matched pairs, no logic line beside them; VBT and VBD between VSS shields; VDD and VSS straps on m4 and m5 |
| gustwake_dual | 320.31 x 191.50 um | 61338 um^2 | channel A, the bias at the centre, channel B the mirror image of A about the bias's axis; VBT and VBD fed from that axis, equal lengths to both channels |
| gustwake_preamp | 43.66 x 91.50 um | 3995 um^2 | input pair as a two-dimensional common centroid, res_high_po loads, 700 fF MIM a side |
| gustwake_latch | 12.00 x 28.39 um | 341 um^2 | mirrored about its axis, the input pair interleaved |
| gustwake_inswitch | 11.85 x 57.69 um | 684 um^2 | S1 and S2 mirrored about the axis, S3 on it; natives in one thick-oxide region, PMOS halves in one n-well on VDD; INP, GP, GN, INN leave on m2 of one length |
| gustwake_bias | 83.50 x 71.56 um | 5976 um^2 | 36 diode and 36 branch units interleaved in one array (common centroid) in a ring of dummies (each side column one device, the top and bottom rows three gates on one diffusion); the PMOS mirror's halves as four fingers A B B A; each resistor a straight 0.35 um bar between dummy bars; both MIM capacitors |
| gustwake_trimdac | 95.65 x 51.57 um | 4933 um^2 | 65 units in one array in a ring of dummies (each side column one device, the top and bottom rows five units), each bit's units symmetric about the centre, bit 0 and the half unit at it, one orientation; VBD along every row from both ends; switches and logic in a strip beside the array; OP and ON leave on m3 of one length |

![single-channel top](plots/layout_top.png)
![two-channel top](plots/layout_dual.png)

![preamp layout](plots/layout_preamp.png) ![latch layout](plots/layout_latch.png)
![input switch layout](plots/layout_inswitch.png) ![bias layout](plots/layout_bias.png)
![trim DAC layout](plots/layout_trimdac.png)

## Curves

The noise density, delay and yield curves are drawn by scripts/datasheet_plots.py from the run
named under Electrical characteristics; the trim transfer from `signoff sim signoff/gustwake.toml
trim --corner tt,ss_cold,ss_hot,ff_hot` at commit bd77625 (the same circuit; `make
datasheet-plots` makes all four from its own runs); the calibration at tt from `make plot` at
bd77625 (the same circuit and logic); the layouts from `make layout-plots` at 1ea3a5a (the same
layout scripts).

![trim transfer](plots/trim_transfer.png)

Trim transfer: the threshold's shift at each code, DC (trim bench), and each step against the
0.4 mV limit. The steps at the top bit's carry (31 to 32) are about 4 % short.

![delay against overdrive](plots/delay_overdrive.png)

Decision delay against input overdrive: the whole macro at code 0 (modelcheck bench's delay deck,
extracted) for each edge of OUTP, and the model, t = T0 + TAU ln(V_SWING / (A V_in)), fitted per
edge from 2 to 16 mV; 1 mV is predicted, not fitted.

![noise density](plots/noise_density.png)

Input-referred noise density of the preamp: the output density over the gain at 1 kHz (preamp
bench, .noise at full code). Flicker noise dominates below about 200 kHz: 107 to 121 nV/sqrt(Hz)
at 1 kHz, 8 to 11 nV/sqrt(Hz) at 1 MHz.

![calibration at tt](plots/calibration_tt.png)

The whole macro waking, calibrating and deciding at tt, extracted, with the logic in d_cosim
(the main job).

## Conditions of use

- IBIAS: 10 uA from a PMOS mirror on the macro's VDD; the macro opens its diode branch in
  power-down, so no current flows there.
- The calibration takes out the offset as it stands at each wake-up; drift and flicker noise
  within a burst are not tracked (about 110 nV/sqrt(Hz) at 1 kHz at the input).
- Temperature: the calibrated threshold drifts with the die temperature, by up to 0.29 mV between
  -40 and 125 C (1.8 uV/C) in the drift record (doc/drift.md, 8 seeds, codes up to 5 in
  magnitude, extracted), more for larger codes: about 0.06 mV a code step over 165 C at worst
  there, so about 1 mV for a code of 17 (an estimate). The macro recalibrates at every wake-up;
  where it stays in run, or a stored code is restored in override, wake it again (pd_req, then
  release) after the die temperature moves by more than 50 C.
- hyst must be known at the end of settle, where it is sampled with trim_ovr; drive it, like
  trim_ovr and trim_ext, from logic on the same clock.
- The two-channel top's channels cannot be powered down alone: PD and the bias are shared.
- trim_ovr and trim_ext feed the logic's registers without a synchroniser: drive them from logic
  on the same clock, steady around its falling edge (the flow constrains them so).
- Noise figures are estimates from .noise (ngspice has no periodic noise analysis and its
  devices are silent in transient): the preamp's rms noise from 1 kHz to 10 GHz over its DC gain,
  the latch's over its integration window, referred through the preamp's gain.
