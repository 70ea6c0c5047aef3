# gustwake: calibrated low-noise clocked comparator, sky130A

gustwake is a clocked comparator macro on sky130A (1.8 V devices) for the threshold decision of
load-cell and strain-bridge limit channels on sensor-interface chips that are powered down
between bursts. It takes a bridge's differential output at 0.9 V common mode through up to 350 ohm
a side and makes one decision per rising edge of a 20 MHz clock. Its input offset is removed on
every wake-up by its own calibration logic, which isolates the inputs, shorts the pair's gates and
searches a signed 6-bit trim code, so the threshold lands within 0.5 mV of zero with no trim set
at test, from -40 to 125 C and 1.62 to 1.98 V. The macro is a resistively loaded NMOS preamp
with 750 fF output capacitors (its rms noise set by kT/C), a StrongARM latch with an SR output
latch, a current trim DAC at the preamp's loads with a half unit during calibration, transmission
gate input switches and a bias block fed from an outside 10 uA current; the logic is synthesisable
SystemVerilog.

Every figure below names its source: **extracted** (the drawn preamp and latch from their
layouts, the bias, trim DAC and input switches schematic), **schematic**, or **model** (the
real-number model, model/gustwake_model.sv, with parameters fitted from block simulations of the
same run and corner), and the run that made it.

## Main figures

The specification's rows, worst over the four corners (tt: 1.8 V, 27 C; ss_cold: ss, 1.62 V,
-40 C; ss_hot: ss, 1.62 V, 125 C; ff_hot: ff, 1.98 V, 125 C), from the run named under
Electrical characteristics:

| row | limit | worst | where | source |
|---|---|---|---|---|
| residual offset after calibration, 8 mismatch seeds a corner | <= 0.5 mV | 0.161 mV | ff_hot, seed 2 | extracted, logic in d_cosim |
| preamp input-referred noise (estimate from .noise) | <= 100 uV | 66.0 uV | ff_hot | extracted |
| decision delay at 1 mV, worse edge | <= 5 ns | 1.386 ns | ss_hot | extracted |
| wake-up to the first calibrated decision | <= 4 us | 3.425 us | every corner | extracted, logic in d_cosim |
| supply current, 1.8 V, 27 C, 20 MHz | <= 320 uA | 255.1 uA | tt | extracted |
| power-down current, 1.98 V, 125 C | <= 2 uA | 0.081 uA | ff_hot | extracted |
| model delay at 1 mV against the transistors | <= 15 % | 1.82 % | ff_hot, OUTP falling | model against extracted |
| residual offset, stretch | <= 0.25 mV | 0.161 mV | ff_hot | extracted |
| preamp noise, stretch | <= 70 uV | 66.0 uV | ff_hot | extracted |
| calibration yield within 0.5 mV, model, 1000 draws a corner | reported | 100 % | every corner | model |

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

The calibration logic (rtl/gustwake_cal.sv), placed beside the macro in the user's digital:

| pin | direction | function |
|---|---|---|
| clk | in | the macro's CLK; every register takes the falling edge |
| rst_n | in | asynchronous assert, released on a falling edge |
| pd_req | in | asynchronous power-down request; one 2-flop synchroniser for both edges |
| dec | in | the macro's OUTP |
| trim_ovr, trim_ext[6:0] | in | 1: use trim_ext instead of searching; synchronous to clk, steady around its falling edge |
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
| run | 0 | 0 | found code | valid, ready = 1 | pd_req rises |
| override | trim_ovr = 1 at the end of settle: trim = trim_ext, no search, ready as in run | | | | |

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
loading a kit inverter; the trim code 0 in run mode unless stated. Source "extracted": the preamp
and latch from their layouts, the bias, trim DAC and input switches schematic. A dash is a corner
the bench is not run at.

<!-- generated: electrical -->
*From `.ci/run` on a fresh clone of commit b56b790 (2026-12-25, ended 13:58 UTC, 8 cores; preamp and latch extracted); printed by scripts/datasheet_tables.py.*

| parameter | unit | source | tt | ss_cold | ss_hot | ff_hot | min | max |
|---|---|---|---|---|---|---|---|---|
| Residual offset after calibration, worst of 8 seeds | mV | extracted | 0.137 | 0.105 | 0.151 | 0.161 | 0.105 | 0.161 |
| Offset before trim, sigma of 8 seeds | mV | extracted | 1.641 | 1.458 | 1.654 | 2.082 | 1.458 | 2.082 |
| Decision delay at 1 mV, OUTP rising | ns | extracted | 0.806 | 1.240 | 1.386 | 0.682 | 0.682 | 1.386 |
| Decision delay at 1 mV, OUTP falling | ns | extracted | 0.709 | 1.078 | 1.241 | 0.608 | 0.608 | 1.241 |
| Wake-up, pd_req release to the first calibrated decision | us | extracted | 3.425 | 3.425 | 3.425 | 3.425 | 3.425 | 3.425 |
| Supply current at 20 MHz, running | uA | extracted | 255.1 | - | - | 264.7 | 255.1 | 264.7 |
| Supply current in power-down, clock running | uA | extracted | 0.015 | - | - | 0.081 | 0.015 | 0.081 |
| Preamp input-referred noise, 1 kHz to 10 GHz (estimate) | uV rms | extracted | 48.09 | 37.71 | 53.40 | 65.98 | 37.71 | 65.98 |
| Latch noise referred to the input (estimate) | uV rms | extracted | 26.74 | 20.27 | 31.18 | 39.97 | 20.27 | 39.97 |
| Comparator noise a decision, root sum of both | uV rms | extracted | 55.03 | 42.81 | 61.83 | 77.15 | 42.81 | 77.15 |
| Preamp gain, full trim code |  | extracted | 8.895 | 10.09 | 8.755 | 7.044 | 7.044 | 10.09 |
| Preamp bandwidth | MHz | extracted | 32.10 | 26.62 | 23.62 | 39.01 | 23.62 | 39.01 |
| Trim range, smaller end | mV | extracted | 16.55 | 15.49 | 20.95 | 18.33 | 15.49 | 20.95 |
| Trim LSB, mean step | mV | extracted | 0.263 | 0.246 | 0.333 | 0.291 | 0.246 | 0.333 |
| Trim step, largest | mV | extracted | 0.266 | 0.250 | 0.338 | 0.295 | 0.250 | 0.338 |
| Half unit during calibration | mV | extracted | -0.124 | -0.118 | -0.154 | -0.134 | -0.154 | -0.118 |
| Clocked threshold at code 0 | mV | extracted | -0.012 | 0.006 | 0.012 | -0.042 | -0.042 | 0.012 |
| Clocked steps around code 0, difference | mV | extracted | 0.008 | 0.010 | 0.014 | 0.008 | 0.008 | 0.014 |
| Input switch on-resistance, largest | ohm | schematic | 119.9 | 126.9 | 179.6 | 128.5 | 119.9 | 179.6 |
| Preamp tail VDS above VDSAT | mV | extracted | 143.1 | 118.0 | 149.8 | 176.2 | 118.0 | 176.2 |
| Preamp output common mode | V | extracted | 1.223 | 1.051 | 0.922 | 1.437 | 0.922 | 1.437 |
| Model delay at 1 mV against the transistors, worse edge | % | model | 1.519 | 0.129 | 1.397 | 1.825 | 0.129 | 1.825 |
<!-- end generated -->

## Calibration yield (model)

1000 wake-ups a corner of the calibration logic beside the model, each with an offset before trim
drawn from N(0, 1.385 mV) and the comparator's noise in every vote; the residual is the threshold
at the code found. The model's parameters are fitted from the same run's block simulations at
that corner (modelcheck bench; the record with a noisy transistor calibration beside the model is
doc/yield.md).

<!-- generated: yield -->
*From `.ci/run` on a fresh clone of commit b56b790 (2026-12-25, ended 13:58 UTC, 8 cores; preamp and latch extracted); printed by scripts/datasheet_tables.py.*

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| draws | 1000 | 1000 | 1000 | 1000 |
| within 0.5 mV (%) | 100.0 | 100.0 | 100.0 | 100.0 |
| within 0.25 mV (%) | 100.0 | 100.0 | 100.0 | 100.0 |
| median (mV) | 0.063 | 0.060 | 0.082 | 0.073 |
| 99th percentile (mV) | 0.163 | 0.140 | 0.202 | 0.196 |
| largest (mV) | 0.193 | 0.155 | 0.245 | 0.247 |
| noise a vote (uV rms) | 55.0 | 42.8 | 61.8 | 77.1 |
| trim LSB, model (mV) | 0.262 | 0.245 | 0.331 | 0.290 |
<!-- end generated -->

![calibration yield](plots/yield_histogram.png)

## Calibration logic

rtl/gustwake_cal.sv through the kit's stock OpenROAD flow on sky130hd (flow/config.mk,
flow/constraint.sdc): 20 MHz, the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners, a 5 % derate early and late. The setup figure is set by the 5 ns bound on pd_req's
wiring into its synchroniser; the worst clocked path (dec into the trim register) has 11.08 ns of
slack at the slow corner. 368 instances on a die of 8460 um^2, 37 % of its core filled (the
flow's final report of the same run).

<!-- generated: logic -->
*From `.ci/run` on a fresh clone of commit b56b790 (2026-12-25, ended 13:58 UTC, 8 cores; preamp and latch extracted); printed by scripts/datasheet_tables.py.*

| check | figure | bench |
|---|---|---|
| Self-checking bench around the model: failed checks | 0 | logic |
| Reset test: outputs unknown | 0 | logic |
| Worst setup slack, slow and fast, 5 % derate (ns) | 4.516 | flow |
| Worst hold slack, slow and fast, 5 % derate (ns) | 0.080 | flow |
| Router violations | 0 | flow |
<!-- end generated -->

## Layout

The preamp and the latch are drawn by one gdstk script on the kit's Magic device generators
(layout/gds.py), clean in KLayout's and Magic's DRC and matched by netgen LVS in their own
configurations (signoff/gustwake_preamp.toml, signoff/gustwake_latch.toml); the bias, trim DAC and
input switches are not drawn yet.

| block | area | drawn |
|---|---|---|
| gustwake_preamp | 4030 um^2 | input pair as a two-dimensional common centroid, res_high_po loads, 750 fF MIM a side |
| gustwake_latch | 341 um^2 | mirrored about its axis, the input pair interleaved |

![preamp layout](plots/layout_preamp.png) ![latch layout](plots/layout_latch.png)

## Curves

From the run named under Electrical characteristics (`make datasheet-plots` makes the same
curves from its own runs), except the calibration at tt (`make plot` at commit 444bcee; the
circuit, the logic and the function deck are unchanged since) and the layouts (`make
layout-plots` at 1ea3a5a, the same layout scripts).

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
- trim_ovr and trim_ext feed the logic's registers without a synchroniser: drive them from logic
  on the same clock, steady around its falling edge (the flow constrains them so).
- Noise figures are estimates from .noise (ngspice has no periodic noise analysis and its
  devices are silent in transient): the preamp's rms noise from 1 kHz to 10 GHz over its DC gain,
  the latch's over its integration window, referred through the preamp's gain.
