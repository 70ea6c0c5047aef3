# gustwake: design description

A calibrated low-noise clocked comparator macro on sky130A (1.8 V devices). It makes one decision
per rising edge of a 20 MHz clock. After every release from power-down its calibration logic
isolates the inputs, shorts the pair's gates and searches a signed trim code that nulls the input
offset, so the threshold lands within 0.5 mV of zero without a trim set at test, from -40 to
125 C and 1.62 to 1.98 V. This page says how the circuit meets the specification's rows; the
sizes and their one-line reasons sit beside the devices in `spice/`, and each failure met on the
way is in the design notes.

## Block diagram

```
                +------------------------------ gustwake (VDD, VSS) -----------------------------+
 bridge  INP -R-+-> inswitch --GP--> preamp: NMOS pair, res_high_po loads ------OP/ON--> latch: --|-> OUTP
 350 ohm INN -R-+-> (TG      --GN-->  tail <- VBT, 750 fF MIM on OP and ON  ^           StrongARM |-> OUTN
                |   switches)                                               |  trim     + SR latch |
                |      ^ CAL                                                |  current  CLK gated  |
 IBIAS 10 uA -->+-> bias: trim diode on IBIAS --VBD--> trimdac: sign + 6-bit magnitude, half unit |
                |   PD opens it, clamps   --VBT--> (tail)         during CAL       by PD           |
                +--------------^ PD -----------------^ TS, TM5..TM0, CAL ----------^ CLK ---------+
                               |                     |
           pd_req, rst_n, clk --> gustwake_cal (rtl/gustwake_cal.sv): 2-flop sync, settle,
                                  sign then 6-bit SAR, 7 votes a step, ready  <-- dec = OUTP
```

## Blocks and ports

One block a file, `spice/NAME.spice`, ports in the order written.

| cell | ports | what it does |
|---|---|---|
| gustwake_bias | VDD VSS IBIAS PD VBT VBD | IBIAS flows into a diode of 36 long-L units (VBD, the trim units' line, through a 31 kohm filter); a mirrored branch and an lvt PMOS mirror make VBT, the tail's line (wide, low overdrive). For about 0.8 us after PD falls a start-up window shorts the filter. In power-down a series switch opens the diode branch, so no current enters IBIAS, and clamps pull VBT and VBD to VSS. |
| gustwake_inswitch | VDD VSS INP INN CAL GP GN | three transmission gates (native NMOS and lvt PMOS) with a chain of four inverters: S1 INP-GP (always closed), S2 INN-GN (open in CAL), S3 GP-GN (closed in CAL). With CAL = 1 both gates sit at INP: the differential input is zero and no gate floats. |
| gustwake_preamp | VDD VSS GP GN VBT OP ON | resistively loaded nfet_01v8 pair, 12 x 11/1 um a side at 100 uA (gm/ID about 18), res_high_po loads of about 5.1 kohm (three 2/9.5 um bars a side), a 750 fF MIM capacitor on each output. Continuous-time, on whenever not in power-down. Drawn (layout/preamp.py). |
| gustwake_trimdac | VDD VSS VBD CAL TS TM5..TM0 OP ON | 63 unit sinks (0.48 uA each), bit k owning 2^k of them; each bit has its own three switches, to OP, ON or VDD, so both outputs carry the same load at every code and VBD never glitches. A half unit sinks from ON only while CAL = 1. Typed out by `spice/gen_trimdac.py`. |
| gustwake_latch | VDD VSS OP ON CLK PD OUTP OUTN | the power-down gate is the only stage at the CLK pin, then the clock buffer; StrongARM latch with a long-L tail; NAND SR latch; output inverters. In power-down nothing after the gate toggles and the latch rests in reset. Drawn (layout/latch.py). |
| gustwake | VDD VSS INP INN IBIAS CLK PD CAL TS TM5..TM0 OUTP OUTN | the top: wires the five blocks. |
| gustwake_cal | clk rst_n pd_req dec trim_ovr trim_ext[6:0] -> pd cal trim[6:0] ready | the calibration logic, synthesisable SystemVerilog (trim[6] is TS, trim[5:0] TM). |

## Sign convention

OUTP = 1 means V(INP) > V(INN) + threshold. OP is the drain of the GN-side transistor, so OP
rises with INP. TS = 1 sinks the trim current from OP, lowering OP, which raises the threshold by
the trim value. The logic searches the signed value t in -63..+63, sign first (one step at
t = 0), then the 6-bit magnitude MSB first, so no code wraps at the ends; it drives
sign-magnitude to the DAC.

## Modes and their order

| mode | pd | cal | trim | outputs | left when |
|---|---|---|---|---|---|
| reset | 1 | 0 | 0 | held, ready = 0 | rst_n rises (asserted at once, released on a clock edge) |
| power-down | 1 | 0 | last code | held, ready = 0 | the synchronised pd_req falls |
| settle | 0 | 1 | 0 | not valid | SETTLE cycles (16) |
| search | 0 | 1 | trial codes | consumed by the logic | 7 steps x 7 votes, majority each |
| first | 0 | 0 | found code | first run decision | one cycle |
| run | 0 | 0 | found code | valid, ready = 1 | pd_req rises |
| override | trim_ovr = 1 at the end of settle: trim = trim_ext, cal = 0, no search; ready as in run | | | | |

pd_req passes one 2-flop synchroniser for both edges; its rise, in any mode, goes to power-down at
the next cycle and abandons a search. Every register of the logic is clocked on the falling edge
of CLK: it takes `dec` half a period after the decision and changes pd, cal and trim half a
period before the next one, so the preamp settles and no decision races a register; pd comes
from a single flop, so no decision is cut short.

Rounding: during the search the trim DAC's half unit lowers the threshold by half an LSB. With
the sign positive the search keeps a trial bit while dec = 1 and lands on the nearest code; with
the sign negative it keeps a trial bit while dec = 0 and ends one code short, so the negative
branch adds one to the final magnitude, limited to 63. ready rises one falling edge after cal = 0
and the final code are driven, so the first read with ready = 1 is a decision on the bridge
input, not the last calibration vote.

Wake-up: 2 to 3 synchroniser cycles + 16 settle + 49 votes + 1 first decision, at most 69
cycles (3.45 us), plus the decision delay, against 4 us.

## Budgets

Each row of the specification and how the design splits it. Figures are from the `make signoff`
run at commit 984f400 (README, Results): the preamp and latch extracted, the other blocks
schematic.

| row (limit) | how it is met |
|---|---|
| residual offset (0.5 mV) | Trim quantisation at most LSB/2 (the half unit makes the search round to nearest); calibration against operation (INN's switch against the short, kickback into different source impedances, common mode at INP) within about 0.15 mV; the rest is margin. 0.161 mV worst over 8 seeds at 4 corners (extracted preamp and latch) and over 32 seeds at ff_hot and ss_hot; offset before trim, sigma 0.95 to 1.39 mV over 32 seeds (mismatch record). |
| preamp noise (100 uV) | The rms noise of the preamp is set by its output capacitance and gain, v^2 = kT (n A + 2) / (A^2 C_L) at the input; the pair's gm sets only the bandwidth. The kit's channel noise factor is about 1.6 in the pair's moderate inversion, so C_L is 750 fF a side: 48 uV at tt, 66 uV at ff_hot, where the loads are lowest and gm/ID falls. Band 1 kHz to 10 GHz; the pair at L = 1 um keeps 1/f noise small. |
| noise share (30 %) | Loads add 2/(n A) of the pair's noise power; trim units long-L at about 0.3 V overdrive: 10.6 to 12.0 % in all. |
| preamp gain (6 at ss_cold) | A = gm R_L with R_L about 5.1 kohm (0.5 V drop at tt): 8.9 at tt, 10.1 at ss_cold. |
| trim range (12 mV) and step (0.4 mV) | 63 steps each way: the LSB may lie between 0.19 and 0.40 mV. LSB = I_u / gm with I_u = 0.48 uA: 0.25 mV cold to 0.33 mV hot; range 15.5 mV or more, step 0.34 mV or less. |
| decision delay (5 ns) | Preamp already settled: PD gate and clock buffer 0.3 ns, StrongARM 1.2, SR latch and output 0.5: about 2 ns at ss_hot with minimum-L logic; 1.39 ns at ss_hot with the latch extracted. |
| wake-up (4 us) | 2 to 3 synchroniser cycles, 16 settle, 49 votes, 1 first decision: 3.425 us at every corner; the bias lines settle within the settle and the sign votes, helped by the start-up window. |
| supply current (320 uA at tt) | Tail 200 uA, IBIAS 10 uA (the bench's mirror hangs on the measured VDD), VBT branch 10 uA, trim units 31 uA, latch and clock a few uA at 20 MHz: 255.1 uA. |
| power-down current (2 uA at ff_hot) | The clock keeps running at the pin; only the PD gate's input toggles. IBIAS stops. Leakage: logic PMOS at L = 0.18 um or hvt, the StrongARM tail at L = 0.5 um: 0.081 uA. |
| model delay (15 %) | t = t0 + tau ln(V_swing / (A V_in)) for each edge of OUTP, with A, t0 and tau fitted from block runs at the same corner and 1 mV left out of the fit: within 1.82 % of the transistors at every corner (Model, below). |

## Benches

Plain ngspice decks in `benches/`, each one corner and one sample, run by `signoff`. Benches
drive INP and INN from 0.9 V through 350 ohm (noiseless in .noise), CLK and the logic's outputs
through kit buffers on a supply of their own, IBIAS from a kit PMOS mirror whose output device
hangs on the measured VDD, and load OUTP and OUTN with a kit gate.

| bench | what it runs | figures |
|---|---|---|
| preamp | .op, .ac, .noise of bias, preamp and trim DAC at full code, loaded by the latch; the noise share is summed by instance path in benches/noise_share.py | gain, noise_uv, loads_trim_pct, tail_margin_mv, noise_src_uv |
| trim | DC: for each of the 127 codes, the input that nulls OP - ON | range_mv, step_mv |
| delay | the macro in run mode, code 0, +-1 mV after settling | tdelay_ns |
| latchnoise | .noise estimate of the StrongARM in its integration phase, over the preamp gain | referred_uv |
| function | the macro with the logic through d_cosim (Verilator): two wake-ups, calibration, decisions on +-1 mV and +-10 mV | errors, twake_us |
| calib | as function, with mismatch: threshold at code 0 by a bench-side binary search, then wake, calibrate, search again | raw_offset_mv, residual_offset_mv |
| power | the macro with the logic at 20 MHz, then pd_req with the clock running | idd_ua, ipd_ua |
| switch | on-resistance of the input switches at 0.9 V, the open switch's leakage, break-before-make, charge on CAL's edges | ron_max_ohm, bbm_ns |
| biasup | the bias block with its loads waking from power-down | vbd_err_mv, vbd_settle_us |
| latch | the latch alone: decisions of both signs at 6 and 10 mV, supply and power-down current | tlatch_ns, errors_latch |
| threshold | clocked threshold at codes -1, 0, +1 | step_asym_mv |
| offset_preamp | DC offset of bias, preamp and trim DAC at code 0 with mismatch (no row; run by hand) | pre_off_mv |
| offset_latch | the latch alone on a slow ramp of -30 to +30 mV over 300 clocks with mismatch, tt only (no row; run by hand) | lat_off_mv |
| modelcheck | command bench (scripts/modelcheck.py): block decks at the run's corner fit the model, Icarus runs its delay and the calibration yield (Model, below) | delay_error_pct, yield_05_pct, yield_025_pct, residual_max_mv |
| logic | command bench (scripts/logic_bench.sh): the logic's self-checking bench around the model and its reset test, in Icarus | failures, unknown_outputs |
| flow | command bench (scripts/flow.sh): the logic through the stock OpenROAD flow on sky130hd | setup_slack_ns, hold_slack_ns, route_violations |

The whole-macro decks stop on their done flags (ngspice `stop when`), with a stop time that
leaves room for a settle count of up to 28 cycles at each wake-up.

Largest time step. ngspice's tstep caps the step, so it was chosen by running the same netlists
(the first cut, schematic) at 0.1 ns and larger steps, figures to agree within 5 uV and 0.05 ns:
- calib at 0.5 ns: the same raw offset and residual to the microvolt at all 8 seeds at tt, but
  at ss_hot (3 seeds) the raw offset moved by 20 to 52 uV and the residual by 26 to 42 uV; at
  0.2 ns seed 1 at tt moved by 14 and 16 uV. calib keeps 0.1 ns, and so does threshold (its
  figures are microvolts too; at 0.5 ns it gave the same three thresholds at tt).
- function at 0.5 ns: the same errors, wake-up and code at ss_hot; power at 0.5 ns: the same
  supply current at tt (254.53 uA) and a power-down current 0.3 % apart. Both run at 0.5 ns.
A calib sample at tt took 588 s of CPU at 0.1 ns, 332 s at 0.2 ns and 166 s at 0.5 ns on this
machine with other runs beside it. A largest step of 0.5 ns with reltol = 1e-4 (the default is
1e-3) halved the CPU time at ss_hot but still moved one raw offset by 14 uV and the residuals by up
to 6 uV against 0.1 ns (3 seeds). The microvolt spread between step sizes is the numerical
resolution of a regenerative latch's threshold in ngspice, not a circuit effect.

## Latch noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the latch's
noise (benches/latchnoise.sp) is an estimate from .noise at one operating point of its
integration phase. A latch with CLK held high (the tail on) has its inputs balanced at the
preamp's output common mode; bench sources hold a and b at VDD and dp and dn 0.4 V below it (the
input pair saturated and discharging them, the cross-coupled NMOS still off). A free operating
point there would be latched, or would pull the pair into triode. The integrated quantity is the
difference of the currents drawn from the two sides: each side's held nodes hang on a 0 V sense
source, two bench CCVS (1 V/A) make the .noise output, and the input source sits in series with
OP, so the spectrum is referred to OP - ON.

The integration time T_int is read from a third latch clocked with 1 mV in: from its internal
clock crossing VDD/2 to the mean of a and b falling 0.4 V below VDD, about where the
cross-coupled PMOS start to conduct and regeneration takes over (earlier than that hand-over at
the slow corners, where |Vthp| is larger, so the estimate errs high there). A white current
integrated for T_int has the weighting |sin(pi f T)/(pi f T)|^2, noise bandwidth 1/(2 T_int); the
input-referred spectrum is weighted by it and summed from 1 kHz to 20 GHz (log points to 100 MHz,
then linear at 2 MHz; above 20 GHz the weight's tail adds under 1 %). Divided by the preamp's DC
gain it is the latch's noise at the macro's input.

## Model

model/gustwake_model.sv is a real-number model of the macro for Icarus, beside the logic. On each
rising edge with pd = 0 it decides on v_d = v_in - th + n, with v_in = 0 while CAL = 1 (the gates
shorted), th = v_os + s(t) + CAL h the threshold at the pins, s(t) the trim shift summed over the
magnitude bits with a weight for each bit and sign, h the half unit, and n a fresh Gaussian
sample of the comparator's input-referred noise; OUTP follows after
t_d = T0 + TAU ln(V_SWING / (A |v_d|)), with T0 and TAU of the edge that OUTP makes. v_os is a draw
from N(0, 1.385 mV), the largest sigma of the mismatch record.

The modelcheck bench (scripts/modelcheck.py) fits it at each corner from block simulations of the
same run, through the run's header and netlist (the preamp and latch extracted):
- benches/model/mc_blocks.sp: bias, preamp and trim DAC loaded by the latch: the gain at code 0,
  the preamp's noise at full code (the preamp row's estimate), the threshold at code 0, at
  +-2^k and with the half unit (two secant steps on OP - ON, as the trim bench);
- benches/latchnoise.sp: the latch's noise referred to the input; NOISE_UV is the root sum of
  squares of the two estimates (55 uV at tt, 77 uV at ff_hot);
- benches/model/mc_delay.sp: the whole macro in run mode at code 0, as the delay bench drives it,
  with +-1, 2, 4, 8, 16 and 32 mV; T0 and TAU of each edge are a least-squares fit of the delay
  against ln V_in from 2 to 16 mV, and V_SWING is VDD/2.
Icarus then runs the model as the delay deck drives the transistors (benches/model/tb_delay.sv,
the offset set to the transistors' threshold at code 0, no noise) and prints delay_error_pct, the
worse of the two edges' |model - transistors| / transistors at 1 mV, a point outside the fit.
TAU comes out at 16 to 60 ps: the delay is mostly T0, the part that does not depend on the
overdrive, and a 16x change of overdrive moves it by 0.05 to 0.16 ns. OUTP rises 0.07 to
0.16 ns later than it falls, so each edge has its own law (design notes, 40).

Calibration yield: benches/model/tb_yield.sv wakes the logic beside the model 1000 times a corner,
each with a new offset draw and noise in every vote, and writes each residual; the bench prints
the shares within 0.5 and 0.25 mV and the distribution (doc/yield.md, and the datasheet).

What the model leaves out: mismatch of the trim DAC's units, the difference between calibrating
with the gates shorted and deciding on the bridge, the preamp's settling after a code change, and
metastability (a decision always ends well inside the half period). `make noisecal` sets a
transistor calibration with seeded noise of the model's size (a piecewise-linear source at GN,
applied while CAL = 1) beside the model fed the same offset and samples: at four seeds at ff_hot
both find the same code, and the residuals differ by 0.02 to 0.04 mV (doc/yield.md).

## Logic: bench, reset test and flow

tests/logic/tb_logic.sv runs the logic beside the model without noise and checks, on every falling
edge, that the outputs are known, the mode register is legal and agrees with the mode table, cal
and ready are low with pd, ready is low with cal and rises one edge after cal falls and within 69
edges of the release, and no pd pulse is shorter than a cycle. Its cases: offsets at k + 0.1 and
k + 0.9 LSB for k = -63..62, beyond both ends and near t = -1, 0, +1, each against the model's
nearest code; pd_req pulses of 0.5, 1 and 2 cycles at four phases started in every mode and the
override path (power-down follows if and only if the synchroniser took the pulse, and the macro
ends calibrated); the override; and the first read with ready = 1 against an input opposite the
last calibration vote. tests/logic/tb_reset.sv asserts reset from power-up and from every mode,
with the clock running or stopped, and counts each output bit seen unknown. scripts/logic_bench.sh
runs both (rows logic_bench, logic_reset).

trim_ovr and trim_ext reach the logic's registers without a synchroniser: they come from logic on
the same clock and must be steady around its falling edge. A change near that edge at the end of
settle could split the mode register from cal and trim; the flow constrains them as synchronous
inputs, and the benches change them away from the edges.

scripts/flow.sh runs the kit's stock OpenROAD flow ($FLOW_HOME) on sky130hd (flow/config.mk,
flow/constraint.sdc) to the final report, 2 cores, about 2 minutes: 20 MHz; CORNERS = slow fast
(ss at 100 C and 1.60 V, ff at -40 C and 1.95 V) with HOLD_SLACK_MARGIN = 0.1 ns; a 5 % derate
early and late; dec, trim_ovr and trim_ext arriving up to 10 ns after the rising edge; outputs
settled 3 ns before it; rst_n and pd_req bound at 5 ns of wiring into their synchronisers. It
prints the worst setup and hold slack over both corners from the flow's final report and the
detailed router's violations (rows logic_setup_slack, logic_hold_slack, logic_route). The setup
figure is that 5 ns bound (4.52 ns); the worst clocked path, dec into the trim register, has
11.08 ns at the slow corner. The hold figure (0.080 ns) is a reset removal check at the fast
corner, after the flow's hold repair.

## Sizing

`sizing/sweep.py` builds gm/ID, off-current, switch and resistor tables from ngspice sweeps of the
kit's devices at the four corners (`sizing/tables/`); device comments cite their rows.
