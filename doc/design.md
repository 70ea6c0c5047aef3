# gustwake: design description

A calibrated low-noise clocked comparator macro on sky130A (1.8 V devices). It makes one decision
per rising edge of a 20 MHz clock. After every release from power-down its calibration logic
isolates the inputs, shorts the pair's gates and searches a signed trim code that nulls the input
offset, so the threshold lands within 0.5 mV of zero without a trim set at test, from -40 to
125 C and 1.62 to 1.98 V. The logic adds a selectable hysteresis in run, out of the trim DAC's
own steps, and a two-channel top, gustwake_dual, puts two channels on one bias block. This page
says how the circuit meets the specification's rows; the sizes and their one-line reasons sit
beside the devices in `spice/`, and each failure met on the way is in the design notes.

## Block diagram

```
                +------------------------------ gustwake (VDD, VSS) -----------------------------+
 bridge  INP -R-+-> inswitch --GP--> preamp: NMOS pair, res_high_po loads ------OP/ON--> latch: --|-> OUTP
 350 ohm INN -R-+-> (TG      --GN-->  tail <- VBT, 700 fF MIM on OP and ON  ^           StrongARM |-> OUTN
                |   switches)                                               |  trim     + SR latch |
                |      ^ CAL                                                |  current  CLK gated  |
 IBIAS 10 uA -->+-> bias: diode and follower  --VBD--> trimdac: sign + 6-bit magnitude, half unit |
                |   PD opens it, clamps   --VBT--> (tail)         during CAL       by PD           |
                +--------------^ PD -----------------^ TS, TM5..TM0, CAL ----------^ CLK ---------+
                               |                     |
           pd_req, rst_n, clk --> gustwake_cal (rtl/gustwake_cal.sv): 2-flop sync, settle,
                                  sign then 6-bit SAR, 7 votes a step, ready  <-- dec = OUTP
                                  in run: hysteresis of h = 0, 1, 2, 4 LSB (hyst)
```

The two-channel top, gustwake_dual, is two of the channels above (input switches, preamp, trim DAC,
latch) on one bias block, with gustwake_cal_dual as its logic (Two channels on one bias, below).

## Blocks and ports

One block a file, `spice/NAME.spice`, ports in the order written.

| cell | ports | what it does |
|---|---|---|
| gustwake_bias | VDD VSS IBIAS PD VBT VBD | IBIAS flows into the drains of 36 long-L diode units whose gates a native follower drives from that drain node (a beta helper): the gates make VBD, the trim units' line, through a 34 kohm filter (the kit's 0.35 um bar model), and the follower, not IBIAS, charges the lines, so they settle in a time set by the loop and not by their load, one channel's or two. A mirrored branch and an lvt PMOS mirror make VBT, the tail's line (wide, low overdrive). For about 0.5 us after PD falls a start-up window shorts the filter. In power-down a series switch opens the diode branch and a PMOS the follower's drain, so no current enters IBIAS, and clamps pull the lines to VSS. Drawn (layout/bias.py); the PMOS mirror as four 4/2 um fingers, A B B A. |
| gustwake_inswitch | VDD VSS INP INN CAL GP GN | three transmission gates (native NMOS and lvt PMOS) with a chain of four inverters: S1 INP-GP (always closed), S2 INN-GN (open in CAL), S3 GP-GN (closed in CAL). With CAL = 1 both gates sit at INP: the differential input is zero and no gate floats. Drawn (layout/inswitch.py). |
| gustwake_preamp | VDD VSS GP GN VBT OP ON | resistively loaded nfet_01v8 pair, 12 x 11/1 um a side at 100 uA (gm/ID about 18), res_high_po loads of about 5.1 kohm (three 2/9.5 um bars a side), a 700 fF MIM capacitor on each output. Continuous-time, on whenever not in power-down. Drawn (layout/preamp.py). |
| gustwake_trimdac | VDD VSS VBD CAL TS TM5..TM0 OP ON | 63 unit sinks (0.48 uA each), bit k owning 2^k of them; each bit has its own three switches, to OP, ON or VDD, so both outputs carry the same load at every code and VBD never glitches. A half unit sinks from ON only while CAL = 1. Typed out by `spice/gen_trimdac.py`; drawn (layout/trimdac.py), the units' size read from that script. |
| gustwake_latch | VDD VSS OP ON CLK PD OUTP OUTN | the power-down gate is the only stage at the CLK pin, then the clock buffer; StrongARM latch with a long-L tail; NAND SR latch; output inverters. In power-down nothing after the gate toggles and the latch rests in reset. Drawn (layout/latch.py). |
| gustwake | VDD VSS INP INN IBIAS CLK PD CAL TS TM5..TM0 OUTP OUTN | the top: wires the five blocks. Drawn (layout/top.py, below). |
| gustwake_dual | VDD VSS IBIAS CLK PD, then for x = A, B: INP_x INN_x CAL_x TS_x TM5_x..TM0_x OUTP_x OUTN_x | the two-channel top: one gustwake_bias feeding two channels, each an input switch, a preamp, a trim DAC and a latch; PD, CLK and the bias lines shared. Drawn (layout/top.py): channel B the mirror image of A about the bias. |
| gustwake_cal | clk rst_n pd_req dec trim_ovr trim_ext[6:0] hyst[1:0] -> pd cal trim[6:0] ready | the calibration logic, synthesisable SystemVerilog (trim[6] is TS, trim[5:0] TM): the sequencer (rtl/gustwake_cal_seq.sv: reset and pd_req synchronisers, modes, override and hysteresis sampling) with one search engine (rtl/gustwake_cal_engine.sv: sign and 6-bit search, rounding, the run code with hysteresis). |
| gustwake_cal_dual | clk rst_n pd_req dec_a dec_b trim_ovr trim_ext_a[6:0] trim_ext_b[6:0] hyst_a[1:0] hyst_b[1:0] -> pd cal trim_a[6:0] trim_b[6:0] ready | the sequencer with two engines, for gustwake_dual: both channels search in the same 49 votes, so one pd, cal and ready; trim_ovr shared, trim_ext and hyst per channel. |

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
| run | 0 | 0 | found code, with hysteresis | valid, ready = 1 | pd_req rises |
| override | trim_ovr = 1 at the end of settle: trim = trim_ext (with hysteresis in run), cal = 0, no search; ready as in run | | | | |

hyst is sampled with trim_ovr at the end of settle and held until the next power-down.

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

## Hysteresis

The trim DAC already moves the threshold in calibrated steps, so hysteresis needs no analog block
of its own. In run the engine drives, instead of the run code t_run (the found code, or trim_ext
in override), t = t_run - h after a decision dec = 1 and t = t_run + h after dec = 0, summed in 8
bits signed, saturated at -63 and +63 and sent as sign-magnitude. Since TS = 1 raises the
threshold, after OUTP = 1 the threshold sits h LSB below the calibrated one and the input must fall
that far to flip; after OUTP = 0 it sits h LSB above. The 2-bit input hyst, sampled with trim_ovr
at the end of settle and held until the next power-down, sets h:

| hyst | h (LSB) | window at a run code of 0, extracted (mV) |
|---|---|---|
| 0 | 0 | none: every figure of the specification's rows is taken here |
| 1 | 1 | 0.50 (ss_cold) to 0.66 (ss_hot) |
| 2 | 2 | 1.00 to 1.33 |
| 3 | 4 | 1.99 to 2.65 |

The widths are the differences of the trim bench's DC thresholds at t_run + h and t_run - h (no
threshold search), from the README run. The window is 2 h LSB wide and centred on the calibrated
threshold wherever |t_run| <= 63 - h: at hyst = 3 it stays within 2.09 to 2.13 mV over those run
codes at tt (1.99 to 2.70 mV over all four corners). Nearer the ends one side saturates, so the
window narrows and shifts toward the middle: t_run = +61 at h = 4 drives +57 and +63, a 6 LSB
window centred 1 LSB low; t_run = +63 drives +59 and +63, 4 LSB (1.06 mV at tt) centred 2 LSB
low; the same mirrored for negative codes. The first decision with ready = 1 is taken at t_run
itself (review table, R2-2); the code follows dec from the falling edge on which ready rises.

Settling. The code changes on the falling edge after each decision, half a period (25 ns) before
the next. The preamp's outputs follow a step of the trim current with their own time constant,
R_L C_out: 4.1 ns at ff_hot to 6.5 ns at ss_hot fitted to the code step on the extracted top
(the gain's -3 dB frequency gives 3.9 to 6.2 ns), and the step starts at 1.23 to 1.44 of its size
(the model's K_STEP, modelcheck in the README run), since the code
reaches the trim current about 1.5 ns after the edge and the switched bit nodes dip in the
switch-over and draw charge from OP and ON as they recover (design notes, 63). The hystep bench
switches the largest step, 8 LSB, on a falling edge with the clock running, on the extracted top
(its switches and wiring included), and reads the part of it left at the next rising edge
against the step's settled size (row hyst_settle, at most 0.25 LSB). The drawn top first left
0.268 LSB at ss_hot; C_L went from 750 to 700 fF for it, at 2 uV of noise at ff_hot (design
notes, 70 and 71): 0.064 LSB at tt, 0.167 at ss_cold, 0.217 at ss_hot and 0.022 at ff_hot
(README run, extracted top). The model fits the same step (Model, below).

## Two channels on one bias

gustwake_dual (spice/gustwake_dual.spice) wires one gustwake_bias to two channels, each the four
blocks of the single top; the single top stays and keeps every row. PD, CLK and the bias lines are
shared, so a channel cannot wake alone: VBT feeds both tails and VBD both trim DACs, from the
bias at the drawn top's centre on equal lengths (The macro drawn, below). The logic, gustwake_cal_dual, is the sequencer with two engines: both channels calibrate in the same
49 votes, each on its own decisions, so one pd, cal and ready serve both; trim_ext and hyst are per
channel.

Bias start-up. With both channels the trim line carries about 6.3 pF and the diode's gates about
2 pF. In the first bias IBIAS alone charged them, with a time constant of C over the 36 units' gm
(about 200 ns at ss_hot with two channels), and VBD was 4.7 mV from its final value at the first
magnitude vote, 1.175 us after PD falls (design notes, 42). The diode's gates are now driven by a
native follower from the units' drain node nd, a beta helper: nd integrates IBIAS less the units'
current, and the follower supplies the lines' charge, so the settling is set by that loop, not by
the load. The loop is compensated on nd (22 kohm and 0.5 pF, a zero below its 5 to 10 MHz
crossover); the biasloop bench reads its margin from the operating point (an AC current into nd,
the units' transadmittance gm + j omega Cdg) with the start-up window open and closed and with one
and two channels' loads, reading only nets labelled in the layout (nd, nbd, tc, st; the units'
transadmittance from a replica unit in the bench held at nd and nbd): 54.5 degrees or more at the
four corners with the tops' VBT and VBD wiring (locked row bias_loop_stability, at least 45; README run).
biasup carries a second bias block with both channels' loads beside the single one, each with the
top's wiring: VBD is within 0.157 mV of its final value at the first magnitude vote with two channels
(row vbd_settle_dual, ss_cold) and 0.056 mV with one (row vbd_settle, ss_hot). VBT settles within
0.5 mV by 0.40 us after PD falls; VBD by 0.66 to 0.91 us, after the start-up window closes (0.56
to 0.82 us on the drawn bias, whose tc carries its wiring, design notes, 57). The
follower's own bias (4.5 to 6 uA in a diode on the gates) adds to the supply: 260.6 uA at tt for
the single top (255.1 uA with the bias as first drawn, which also starved IBIAS at ss_cold, design
notes, 43).

Crosstalk. Channel A's trim switching (its search, and a hysteresis step on every flip) couples
onto VBD through the unit sinks' gate-drain capacitance, and A's latch kicks VBT and the supply
while B regenerates on the same edge. The crosstalk bench reads it as what it costs B: B's
threshold, found by B's own decisions, with A flipping on the same edges against A held, on the
extracted two-channel top. B sits at code +63 (every unit on OP_B, so VBD reaches B's outputs
fully) with no hysteresis; a bench controller in d_cosim (benches/cosim/crosstalk_ctrl.v) drives
B's differential input in microvolts through the 350 ohm bridge. A coarse search with A held is
followed by five fine searches about its result, a last step of 1 uV and one decision every
second cycle: a warm-up with A held (the first fine search after the coarse one read 6 uV off,
from its history), A held, A flipping 0 to 1 on every decision used (its input 0 and +20 mV on
alternate cycles about its threshold near +9 mV, its code stepping between 28 and 36, its latch
flipping), A flipping 1 to 0, and A held again. The row reads the largest difference of a flip
search from either held search; the two held searches' difference is the run's resolution.
On the extracted top (README run) the shift is 8, 2, 10 and 0 uV at tt, ss_cold, ss_hot and
ff_hot, and the two held searches differ by 8, 0, 2 and 0 uV (at tt: held 16.558 and 16.566 mV,
flips 16.558 and 16.566 mV), so at tt the shift is the run's own resolution. On the schematic top
with the blocks extracted the two held searches differed by up to 14 uV at ff_hot, with a shift
of 20 uV, and the cause of that difference was not found; at a 0.2 ns largest step the figures
move by up to 18 uV (design notes, 73), so the figure is known to about 20 uV. Every figure is well inside the row's 50 uV (a fifth
of an LSB). The earlier method, B's preamp outputs sampled at the start of its edges, before
either latch acts, resolved nothing above 1.8 uV: it never saw A's latch.

Supply. Each channel adds its tail (200 uA), trim units (about 30 uA) and latch, and no second bias
branch: 486.3 uA at tt (row dual_supply, at most 640 uA, twice the single top's row) and 0.147 uA
in power-down at ff_hot (row dual_powerdown, at most 2 uA).

Calibration with mismatch. The model's yield for two channels runs in the modelcheck bench (two
models with their own offsets beside gustwake_cal_dual, 1000 wake-ups a corner, the worse channel
of each): every residual within 0.25 mV at every corner, largest 0.241 mV. On transistors the
record doc/dualcal.md (`make dualcal` at bf82fe4) calibrates both channels over 8 seeds at ss_hot
and ff_hot: all 32 channel residuals within 0.25 mV, the worst 0.181 mV (ss_hot, seed 6, channel
A, whose offset of -0.522 mV sits near half a step from code +1 and +2; the calibrated threshold
and the threshold on the bridge differ there by about 0.07 LSB, not traced further).

## The macro drawn

Each block is drawn by its own gdstk script on the kit's Magic device generators (layout/), and
layout/top.py assembles both tops from the drawn blocks as references, so the macro is drawn from
its pins inward. One channel stands on the preamp's axis: the input switches at the bottom (INP
and INN enter there), the preamp turned 180 degrees (its gates down towards the switches, its
capacitors up), the latch above it and OUTP, OUTN leaving at the top edge. The trim DAC stands on
its side to the right of the preamp, its code pins down the left edge into a gap of their own
that carries the code lines and CAL on m2 to the bottom edge, its OP and ON out of its top edge,
VBD out of its right edge to the bias. The single top puts the bias right of the trim DAC; the
two-channel top puts it at the centre, with channel B the mirror image of channel A about its
axis, where VBT and VBD are fed, so both channels' lines run equal lengths.

Wiring. OP/ON, GP/GN and INP/INN run as matched pairs on their own metal (INP/INN on m4, OP/ON on
m4 and m5, GP/GN on m3), no logic line beside them (OP and ON differ by 1.5 fF of wiring, the trim DAC's ON branch
being 14 um longer, about 0.2 % of each load capacitor); VBT and VBD run between VSS shields from
the bias to every load; CLK and PD leave at the top edge on m2, the code and CAL at the bottom.
VDD and VSS are straps on m4 (2 um) and m5 (3 um) around the channel, sized by the metal's DC
limit for both latches' peak current, and reach each block through 1.5 um taps; the macro has
one VSS. Every port is a pin on metal at the cell's edge, and the nets that benches probe (OP, ON,
GP, GN, VBT, VBD; OP_A .. GN_B in the two-channel top) are labelled in the top cell, since a flat
extraction names a block's nets by instance. Both tops are clean in Magic's full rules and
KLayout's deck and LVS-matched as wholes, each with a LEF from Magic (`make lef`, CLASS BLOCK,
pins in the .subckt's order) and a hand-written xschem symbol (xschem/) with the same pins on the
same sides (datasheet, Pins).

Every whole-macro bench simulates a top's C-only extraction, the five blocks and the wiring
between them together. The block decks that wire blocks by hand (preamp, trim, biasup, biasloop)
carry the top's wiring between the blocks as named bench capacitors (benches/include/top_wiring.inc,
read from the tops' extractions less the blocks' own), since the blocks' own configurations run
the preamp and trim decks with no top; hystep runs on the extracted top itself. The wiring the single top adds: OP 5.9 fF and ON 7.3 fF (2.2 fF between them), GP and GN
2.6 fF each, VBT 39.7 fF, VBD 3.9 fF; the two-channel top's VBT 67.3 fF and VBD 33.8 fF. With
them, VBD is within 0.146 mV of its final value at the first magnitude vote with two channels'
loads at ss_hot, as on the blocks alone (`signoff sim signoff/gustwake.toml biasup --corner
ss_hot` at 9aff9e5, extracted); the hysteresis step's settling is the figure the drawing moved
(Hysteresis, above; design notes, 70).

## Temperature drift

Every row calibrates and decides at one temperature. Between wake-ups the die may move: the LSB,
I_u / gm, grows by about a third from ss_cold to ss_hot (0.250 to 0.333 mV), while the offset
before trim, set mostly by threshold mismatch, grows by a different share, so a code found cold
no longer nulls the offset hot. doc/drift.md (`make drift` at b63c5b9) calibrates 8 seeds at
ss_cold and at ss_hot (the same supply and process, -40 and 125 C), then wakes each seed at the
other temperature with the code found there in override and searches its threshold (the drift
bench: the calib bench's transient with the override code from the other run). The calibrated
threshold moved by at most 0.293 mV over the 165 C (1.8 uV/C), at seed 7, whose code is -5, the
largest of the 8; seeds with codes of +-1 moved by 0.15 mV or less. The drift grows with the code
(0.059 mV a code step at seed 7) and with the offset's own temperature coefficient; for a code of
about 17 (three times the mismatch record's largest sigma, 1.385 mV, at the cold LSB) that rate
gives about 1 mV over 165 C, an estimate the record does not cover. Recalibration condition
(datasheet, Conditions of use): the macro recalibrates at every wake-up; a design that keeps it in
run, or that restores a stored code in override, must wake it again after the die temperature
moves by more than 50 C (the worst residual, 0.17 mV, plus 0.33 mV of drift at the estimated rate
for a code of 17).

## Budgets

Each row of the specification and how the design splits it. Figures are from the README run
(`.ci/run` on a fresh clone of 1faa939, README, Results): the macro drawn, every whole-macro bench
on the top's extraction.

| row (limit) | how it is met |
|---|---|
| residual offset (0.5 mV) | Trim quantisation at most LSB/2 (the half unit makes the search round to nearest); calibration against operation (INN's switch against the short, kickback into different source impedances, common mode at INP) within about 0.15 mV; the rest is margin. 0.199 mV worst over 8 seeds at 4 corners (extracted top), 0.161 mV over 32 seeds at ff_hot and ss_hot (mismatch record, at 1ea3a5a, before the bias's follower); offset before trim, sigma 0.95 to 1.39 mV over those 32 seeds. |
| preamp noise (100 uV) | The rms noise of the preamp is set by its output capacitance and gain, v^2 = kT (n A + 2) / (A^2 C_L) at the input; the pair's gm sets only the bandwidth. The kit's channel noise factor is about 1.6 in the pair's moderate inversion, so C_L is 700 fF a side: 49 uV at tt, 67 uV at ff_hot, where the loads are lowest and gm/ID falls (750 fF gave 65.6 uV there, but left too much of the hysteresis step, design notes, 70). Band 1 kHz to 10 GHz; the pair at L = 1 um keeps 1/f noise small. |
| noise share (30 %) | Loads add 2/(n A) of the pair's noise power; trim units long-L at about 0.3 V overdrive: 11.2 to 12.5 % in all. |
| preamp gain (6 at ss_cold) | A = gm R_L with R_L about 5.1 kohm (0.5 V drop at tt): 8.9 at tt, 10.6 at ss_cold; 7.09 at ff_hot, the least, where the project's row preamp_gain_all holds it at 6 or more too. |
| trim range (12 mV) and step (0.4 mV) | 63 steps each way: the LSB may lie between 0.19 and 0.40 mV. LSB = I_u / gm with I_u = 0.48 uA: 0.25 mV cold to 0.33 mV hot; range 15.8 mV or more, step 0.34 mV or less. |
| decision delay (5 ns) | Preamp already settled: PD gate and clock buffer 0.3 ns, StrongARM 1.2, SR latch and output 0.5: about 2 ns at ss_hot with minimum-L logic; 1.397 ns at ss_hot on the extracted top; 1.470 ns with both channels of the two-channel top deciding on the same edges. |
| wake-up (4 us) | 2 to 3 synchroniser cycles, 16 settle, 49 votes, 1 first decision: 3.425 us at every corner, for the single and the two-channel top; the bias lines settle within 0.5 mV by 0.91 us after PD falls at the latest, with one channel's load or two (Two channels on one bias, above). |
| supply current (320 uA at tt) | Tail 200 uA, IBIAS 10 uA (the bench's mirror hangs on the measured VDD), VBT branch 10 uA, the bias's follower about 5 uA, trim units 31 uA, latch and clock a few uA at 20 MHz: 260.6 uA. The two-channel top: 486.2 uA against its own 640 uA. |
| power-down current (2 uA at ff_hot) | The clock keeps running at the pin; only the PD gate's input toggles. IBIAS stops, and a PMOS opens the bias follower's drain (a native conducts at zero VGS). Leakage: logic PMOS at L = 0.18 um or hvt, the StrongARM tail at L = 0.5 um: 0.092 uA; 0.158 uA for the two-channel top. |
| model delay (15 %) | t = t0 + tau ln(V_swing / (A V_in)) for each edge of OUTP, with A, t0 and tau fitted from block runs at the same corner and 1 mV left out of the fit: within 1.80 % of the transistors at every corner (Model, below). |
| hysteresis step (project row, 0.25 LSB) | The 8 LSB step settles for half a period through the preamp's output time constant: 0.217 LSB left at ss_hot on the extracted top (Hysteresis, above), the thinnest margin of the project's rows. |
| crosstalk (project row, 50 uV) | Unit sinks' gate-drain capacitance onto VBD, A's latch onto VBT and the supply: B's threshold moves by 10 uV or less with A flipping on the same edges (0, 2, 8 and 10 uV at ff_hot, ss_cold, tt and ss_hot; Two channels on one bias, above). |

## Benches

Plain ngspice decks in `benches/`, each one corner and one sample, run by `signoff`. Benches
drive INP and INN from 0.9 V through 350 ohm (noiseless in .noise), CLK and the logic's outputs
through kit buffers on a supply of their own, IBIAS from a kit PMOS mirror whose output device
hangs on the measured VDD, and load OUTP and OUTN with a kit gate.

| bench | what it runs | figures |
|---|---|---|
| preamp | .op, .ac, .noise of bias, preamp and trim DAC at full code, loaded by the latch, with the top's wiring between them as bench capacitors; the noise share is summed by instance path in benches/noise_share.py | gain, noise_uv, loads_trim_pct, tail_margin_mv, noise_src_uv |
| trim | DC, the blocks with the top's wiring between them as bench capacitors: for each of the 127 codes, the input that nulls OP - ON; the hysteresis windows from those thresholds | range_mv, step_mv, win1_mv, win2_mv, win4_mv, win4_min_mv, win4_max_mv |
| delay | the macro in run mode, code 0, +-1 mV after settling | tdelay_ns |
| latchnoise | .noise estimates of the StrongARM in its integration phase and of the noise sampled in its reset phase, over the preamp gain, added in quadrature | referred_uv, referred_int_uv, referred_reset_uv |
| function | the macro with the logic through d_cosim (Verilator): two wake-ups, calibration, decisions on +-1 mV and +-10 mV | errors, twake_us |
| calib | as function, with mismatch: threshold at code 0 by a bench-side binary search, then wake, calibrate, search again (its transient in benches/include/calib_run.inc) | raw_offset_mv, residual_offset_mv |
| power | the macro with the logic at 20 MHz, then pd_req with the clock running | idd_ua, ipd_ua |
| dual | the two-channel top with gustwake_cal_dual in d_cosim: two wake-ups; A at hyst = 3 on +-0.5 mV inside its window (approached from both sides) and +-2.5, +-10 mV outside, B at hyst = 0 on +-1 and +-10 mV, the second wake-up negated (96 checks) | errors, twake_us |
| crosstalk | the two-channel top, B at code +63: B's threshold by its own decisions (a bench controller in d_cosim, 1 uV last step) with A flipping on the same edges, against A held (Two channels on one bias, above) | shift_uv, floor_uv, th_held_mv |
| dual_delay | the two-channel top, both channels at 1 mV of each polarity on the same edges (the drawn two-channel top's own configuration) | tdelay_ns |
| dual_power | the two-channel top deciding at 20 MHz, then in power-down with the clock running | idd_ua, ipd_ua |
| hystep | the extracted top with the clock running: the 8 LSB step on a falling edge (-4 to +4 and back, 26 to 34 and back), the part left at the next rising edge | left_lsb |
| biasloop | the bias block's follower loop: phase margin from an AC current into nd, window open and closed, one and two channels' loads and the tops' VBT and VBD wiring | pm_min_deg |
| switch | on-resistance of the input switches at 0.9 V, the open switch's leakage, break-before-make, charge on CAL's edges | ron_max_ohm, bbm_ns |
| biasup | the bias block with one channel's loads, and a second with two channels', with the tops' wiring, waking from power-down | vbd_err_mv, vbd_err_dual_mv, vbd_settle_us |
| latch | the latch alone: decisions of both signs at 6 and 10 mV, supply and power-down current | tlatch_ns, errors_latch |
| threshold | clocked threshold at codes -1, 0, +1 | step_asym_mv |
| offset_preamp | DC offset of bias, preamp and trim DAC at code 0 with mismatch (no row; run by hand) | pre_off_mv |
| offset_latch | the latch alone on a slow ramp of -30 to +30 mV over 300 clocks with mismatch, at a set common mode (code 0's at ff_hot by default; no row; run by hand) | lat_off_mv |
| modelcheck | command bench (scripts/modelcheck.py): block decks at the run's corner fit the model, Icarus runs its delay and the calibration yield of one and of two channels (Model, below) | delay_error_pct, yield_05_pct, yield_025_pct, residual_max_mv, yield_dual_05_pct, residual_dual_max_mv |
| logic | command bench (scripts/logic_bench.sh): the logic's self-checking bench around the model and its reset test, in Icarus | failures, unknown_outputs |
| flow | command bench (scripts/flow.sh): both logic tops through the stock OpenROAD flow on sky130hd, the worse figure of the two | setup_slack_ns, hold_slack_ns, route_violations |

Records outside CI use the configuration records/gustwake_records.toml (the whole macro's, with
their benches added): calib_offset (the calib bench with a kit NMOS mirror sinking 20 uA from OP
or 9 uA from ON, offsets of about +12 and -7 mV, so the search keeps TM5 and TM4; `make
bigoffset`, doc/bigoffset.md), drift_hot and drift_cold (Temperature drift, below; `make drift`,
doc/drift.md) and dual_calib (both channels of the two-channel top calibrated with mismatch; `make
dualcal`, doc/dualcal.md).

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

Reset noise. The precharge devices leave kT/C noise sampled on a, b, dp and dn as CLK rises; the
integration estimate above holds those nodes with sources and leaves it out. A second .noise of a
latch in reset (CLK low) gives the sampled noise of a - b and dp - dn (and of their sum, for the
correlation), 1 kHz to 10 THz with the default solver, and the nodes' capacitances from an
injected AC current. It is referred to OP - ON through sensitivities measured in the same deck:
latches clocked beside the 1 mV one, with 0.1 fC drawn from a, or from dp, as their internal clock
passes 0.8 VDD, give the input that a volt sampled on each node pair stands for, compared in a - b
once the 1 mV latch's difference has grown to 20 mV. A charge on a counts about 7 times more than
the integration model says, one on dp about 1.5 times (design notes, 46). Added in quadrature, the
latch's noise at the macro's input rises from 26.7 to 30.2 uV at tt and from 39.7 to 48.9 uV at
ff_hot (README run, extracted latch); the model's noise a vote from 77.1 to 82.2 uV at ff_hot.

## Model

model/gustwake_model.sv is a real-number model of the macro for Icarus, beside the logic. On each
rising edge with pd = 0 it decides on v_d = v_in - th + n, with v_in = 0 while CAL = 1 (the gates
shorted), th = v_os + s(t) + CAL h the threshold at the pins, s(t) the trim shift summed over the
magnitude bits with a weight for each bit and sign, h the half unit, and n a fresh Gaussian
sample of the comparator's input-referred noise; OUTP follows after
t_d = T0 + TAU ln(V_SWING / (A |v_d|)), with T0 and TAU of the edge that OUTP makes. A change
of the code reaches the threshold through the preamp's output pole: after a change at t_c from a
settled u_0 to u_1 the trim shift is u_1 + (u(t_c) - u_1 + (K_STEP - 1)(u_0 - u_1))
exp(-(t - t_c)/TAU_OUT_NS), a first-order settling that starts K_STEP times the step away, so a
decision half a period after a code change (a search trial, a hysteresis step) sees the part of
the step not yet settled. v_os is a draw from
N(0, 1.385 mV), the largest sigma of the mismatch record.

The modelcheck bench (scripts/modelcheck.py) fits it at each corner from block and macro
simulations of the same run, through the run's header and netlist; it lists the top in its cells,
so its macro decks run on the top's extraction, and its first line names the netlist it compared
(read from the top's subcircuit: "extracted" when it holds only devices):
- benches/model/mc_blocks.sp: bias, preamp and trim DAC loaded by the latch: the gain at code 0
  and its -3 dB frequency (printed as tau_ac_ns = 1 / (2 pi f3dB): 3.9 ns at ff_hot to 6.2 ns at
  ss_hot),
  the preamp's noise at full code (the preamp row's estimate), the threshold at code 0, at
  +-2^k and with the half unit (two secant steps on OP - ON, as the trim bench);
- benches/latchnoise.sp: the latch's noise referred to the input, its reset noise included;
  NOISE_UV is the root sum of squares of the two estimates (56.9 uV at tt, 82.2 uV at ff_hot);
- benches/model/mc_step.sp: the hysteresis step's four 8 LSB transitions on the top, as the hystep
  bench drives them, with the unsettled share at 10, 15, 20 and 25 ns after each; TAU_OUT_NS and
  K_STEP are fitted to the transition that leaves the most at 25 ns, and Icarus runs the model's
  own step (benches/model/tb_step.sv), which must follow the fitted law within 1e-4 LSB:
  hyst_step_left_lsb beside the transistors' hyst_step_left_tr_lsb (design notes, 63);
- benches/model/mc_delay.sp: the whole macro in run mode at code 0, as the delay bench drives it
  (five decisions at -1 mV set the latch first, no initial condition inside the macro),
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
the shares within 0.5 and 0.25 mV and the distribution (doc/yield.md, and the datasheet). For the
two-channel top, benches/model/tb_yield_dual.sv wakes gustwake_cal_dual beside two models, each
with its own offset and noise draws, 1000 times a corner, and prints the same for the worse
channel of each wake-up. All yield runs are at hyst = 0. The settling of a code change moved the
yield little: against the same runs without it, no share moved, and the 99th percentile of the
single channel moved by 0.003 mV at tt and 0.001 mV at ss_hot (the modelcheck bench
run with and without it, outside CI, before the bias's follower).

What the model leaves out: mismatch of the trim DAC's units (calibrated on transistors with
offsets of about +12 and -7 mV in doc/bigoffset.md), the difference between calibrating with the
gates shorted and deciding on the bridge, the different start of each kind of code step (K_STEP
is fitted on the worst of the four 8 LSB transitions, so the model is pessimistic for the others
and for the search's larger trials, which are not fitted), and metastability (a decision always ends well inside the half period). `make noisecal` sets a
transistor calibration with seeded noise of the model's size (a piecewise-linear source at GN,
applied while CAL = 1) beside the model fed the same offset and samples: at four seeds at ff_hot
both find the same code, and the residuals differ by 0.02 to 0.04 mV (doc/yield.md).

## Logic: bench, reset test and flow

The logic is one sequencer (rtl/gustwake_cal_seq.sv: the reset and pd_req synchronisers, the mode
machine, the sampling of trim_ovr and hyst at the end of settle, pd, cal and ready) and one search
engine a channel (rtl/gustwake_cal_engine.sv: the sign step and the 6-bit search with its votes,
the rounding of the negative branch, and in first and run the run code with hysteresis);
gustwake_cal has one engine, gustwake_cal_dual two. At hyst = 0 the split logic gives every output
of the logic before it: both benches below ran unchanged on it with the same cases, checks and end
time, and a bounded equivalence check in yosys (90 cycles from reset, free inputs, outside CI)
found no difference.

tests/logic/tb_logic.sv runs the logic beside the model without noise and checks, on every falling
edge, that the outputs are known, the mode register is legal and agrees with the mode table, cal
and ready are low with pd, ready is low with cal and rises one edge after cal falls and within 69
edges of the release, no pd pulse is shorter than a cycle, and in run the code driven equals the
bench's own sum of t_run and the hysteresis (52,851 run edges). Its cases: offsets at k + 0.1 and
k + 0.9 LSB for k = -63..62, beyond both ends and near t = -1, 0, +1, each against the model's
nearest code; pd_req pulses of 0.5, 1 and 2 cycles at four phases started in every mode and the
override path, at hyst = 0 and 3 (power-down follows if and only if the synchroniser took the
pulse, and the macro ends calibrated); the override; the first read with ready = 1 against an input
opposite the last calibration vote; every hyst setting on input ramps through the window (98
windows: 2h LSB wide and centred where |t_run| <= 63 - h), decisions that flip every cycle (1,332
flips), run codes from 63 - h to 63 of both signs (the narrowed, shifted windows of Hysteresis,
above), override with hysteresis, and hyst changed at other times than the end of settle (no
effect). tests/logic/tb_dual.sv, inside the same run, sets gustwake_cal_dual beside two models
against two copies of gustwake_cal on the same offsets and settings, edge by edge (80 cases, 6,486
edges): both channels find their codes in the same wake-up and their hysteresis is independent.
tests/logic/tb_reset.sv asserts reset from power-up and from every mode on both tops, with the
clock running or stopped and hyst of every value or unknown, and counts each output bit seen
unknown (380,690 checks). scripts/logic_bench.sh runs both (rows logic_bench, logic_reset). The
planted faults early_ready (ready one edge early) and hysteresis_sign_swap (t_run + h after
dec = 1) are caught there with 2,185 and 2,266 failed checks (README run).

trim_ovr, trim_ext and hyst reach the logic's registers without a synchroniser: they come from
logic on the same clock and must be steady around its falling edge; hyst must be known at the end
of settle, where it is sampled (an unknown there makes the run code unknown). A change near that
edge at the end of settle could split the mode register from cal and trim; the flow constrains
them as synchronous inputs, and the benches change them away from the edges.

scripts/flow.sh runs the kit's stock OpenROAD flow ($FLOW_HOME) on sky130hd, gustwake_cal
(flow/config.mk, flow/constraint.sdc) and then gustwake_cal_dual (flow/config_dual.mk,
flow/constraint_dual.sdc, the same constraints), each to the final report on 2 cores, about 3
minutes each: 20 MHz; CORNERS = slow fast (ss at 100 C and 1.60 V, ff at -40 C and 1.95 V) with
HOLD_SLACK_MARGIN = 0.1 ns; a 5 % derate early and late; dec, trim_ovr, trim_ext and hyst arriving
up to 10 ns after the rising edge; outputs settled 3 ns before it; rst_n and pd_req bound at 5 ns
of wiring into their synchronisers. It prints the worse setup and hold slack of the two tops over
both corners and the sum of the detailed router's violations (rows logic_setup_slack,
logic_hold_slack, logic_route), and each top's own. README run: setup 4.515 ns (gustwake_cal;
4.520 for the dual), the 5 ns bound on pd_req's wiring; the worst clocked path, now trim_ext into
the trim register through the hysteresis adder, has 5.44 ns (single) and 5.11 ns (dual) at the slow
corner (the flow's timing reports of a run of scripts/flow.sh outside CI, the same logic); hold 0.098 ns (the dual) and 0.124 ns (single), reset
removal checks at the fast corner after the hold repair; 536 and 901 instances, no router
violation.

## Sizing

`sizing/sweep.py` builds gm/ID, off-current, switch and resistor tables from ngspice sweeps of the
kit's devices at the four corners (`sizing/tables/`); device comments cite their rows.
