# gustwake: design notes

Each design failure met, with its cause and its fix. Figures are from schematic runs (`signoff sim
signoff/gustwake.toml BENCH --corner C`, or own sweeps where said) unless a note says extracted.

## Sizing and kit

1. **The trim unit's first size stopped ngspice at -40 C.** Cause: the kit's nfet_01v8 model at
   W = 0.42, L = 20 um fails a fatal model check at ss_cold (Pclm below zero for that size).
   Fix: the sizing tables' trim-unit row uses W = 0.5, L = 20; the trim DAC's unit is 0.42/12 um,
   which runs at every corner.
2. **Minimum-length PMOS leak the power-down budget away.** Cause: pfet_01v8 at L = 0.15 um leaks
   about 130 nA/um at ff_hot (VDS = 1.98 V; sizing tables, nfet/pfet off-current rows), against
   1.4 nA/um at L = 0.18 um; the latch's first cut drew 958 nA in power-down at ff_hot against its
   0.4 uA share. Fix: logic PMOS at L = 0.18 um in the switches' inverters and the trim logic, and
   pfet_01v8_hvt in the latch's logic (about 1 nA/um): the latch now draws 8.5 nA there.

## Input switches

3. **Figures lost between operating points in the switch bench.** Cause: each `op` opens a new
   plot, so `let` vectors of the previous one are gone. Fix: each figure is carried in an ngspice
   variable (`set x = $&v`).

## Bias, preamp and trim DAC

4. **Preamp noise 84 uV at tt with the first budget's 350 fF.** Cause: the kit's channel noise factor is
   about 1.6 in the pair's moderate inversion (the first budget assumed about 2/3), and the 1/f noise of a
   40/0.5 um pair from 1 kHz added 46 uV. Fix: pair 4 x 20/1 um a side (same gm/ID, four times the
   area) and C_L = 750 fF: 53 uV at tt, 73 uV at ff_hot. The time constant grew from 3 ns to about
   7 ns (9.7 ns at ss_hot); the half period is still 2.6 time constants, and the logic's 7 votes a
   step cover the first, less settled, decision after a code change.
5. **The bias block's PMOS diode had no headroom at ss_cold.** Cause: a pfet_01v8 diode (VSG 1.3 to
   1.4 V at 10 uA at ss_cold) above the 0.86 V trim diode does not fit in 1.62 V; the branch node sat
   at 0.03 V. Fix: IBIAS feeds the trim diode (36 units) directly, and a 36-unit branch drives a
   pfet_01v8_lvt 8/2 mirror into the VBT diode.
6. **The power-down series switch starved IBIAS at ss_cold.** Cause: a plain nfet_01v8 with its
   source at the 0.76 V diode and 1.62 V on its gate passed 4 of the 10 uA (gain fell to 5.2).
   Fix: nfet_01v8_lvt 4/0.5 um, which leaks 0.17 nA/um at ff_hot.
7. **PMOS trim switches starved bits 4 and 5, even at tt.** Cause: a pfet_01v8 with its source at
   OP (1.0 to 1.3 V) and its body at VDD has too little VSG; the bit nodes sat at 0.07 to 0.2 V.
   Fix: NMOS switches (1/0.5 um) that act as cascodes, driven by NOR gates.

## Latch

8. **The SR latch had hysteresis: the first +6 mV decision went the wrong way.** Cause: the
   StrongARM outputs drove the top devices of the NAND stacks, so their gate capacitance depended
   on the stored state (about 1.5 fF of difference, a kick into one side). Fix: a and b drive the
   bottom devices, whose source and drain sit at VSS in both states.
9. **Latch noise as large as the preamp's.** Cause: one 4 um device a side gave too little
   capacitance at the integrating nodes, 0.08 ns of integration: 80 uV referred to the input at
   ff_hot. Fix: 16 um a side (four repeated 4 um devices): 43 uV at ff_hot.
10. **The latch-noise operating point put the pair in triode.** Cause: the first estimate held
    only a and b at VDD. Fix: dp and dn are held at VDD - 0.4 V too, an instant of integration.

## Calibration logic and co-simulation

11. **The search ended one code short for negative codes** (review table, R2-1).
    Cause: with the half unit lowering the threshold by half an LSB, a search that keeps a trial
    bit while dec = 0 ends at floor(y - 0.5), one short of the nearest code. The rounding bench
    (an ideal-comparator bench since folded into tests/logic/tb_logic.sv) on the logic without the fix: 131 of 270 offsets wrong, and the
    +10.4 LSB offset ends at code -9 with 1.4 LSB left. Fix: the negative branch adds one
    to the final magnitude, limited to 63; the bench then finds the nearest code at all 270.
12. **ready rose while OUTP held the last calibration vote** (review table, R2-2). Cause: ready
    rose on the edge that drove the final code. Fix: ready rises one falling edge later, after the
    first decision with cal = 0 and the final code, in run and in override; the function bench
    reads OUTP on rising edges with ready = 1, the first one included.
13. **ngspice crashed (segmentation fault) with the logic and the bench controller as two d_cosim
    models.** Cause: every model that vlnggen builds names its class Vlng, and ngspice loads them
    into one process. Fix: each whole-macro deck loads one model that joins the logic's
    co-simulation wrapper and its bench controller (benches/cosim/*_tb.v).
14. **A 36-bit output vector would be read wrongly by d_cosim.** Cause: the shim that vlnggen
    compiles reads vector bits as `1 << i` on an int. Fix: every vector stays under 32 bits (the
    function bench's input code in 10 uV units, 11 bits).
15. **The delay bench's measures failed.** Cause: `v(vdd)` was not among the saved vectors, so the
    half-supply level was empty. Fix: vdd is saved.
16. **The first delay runs took 48 s for 420 ns.** Cause: `tran 10p` also sets the largest step to
    10 ps. Fix: 20 ps there, 0.1 ns in the whole-macro decks; the step control resolves the edges.

## Whole macro

17. **The function bench missed two decisions at ss_hot** (first cut: 60 uA a side, 8.5 kohm
    loads, C_L 750 fF). Cause: the first decision after a 10 mV to -1 mV input step; the preamp's
    time constant of 9.7 ns at ss_hot left about 0.8 mV of the step after the half period. Fix:
    100 uA a side with 5.1 kohm loads (the gain held), a 200 uA tail, the pair 6 x 22/1 um a side:
    6.2 ns at ss_hot, and no wrong decision at any corner. The trim unit widened to 0.72/12 um to
    keep the LSB. Cost: the supply current at tt rose from 166 to 255 uA (limit 320).
18. **The first try at that fix starved IBIAS at ss_cold.** Cause: a 21-unit trim diode (for the
    larger unit current) raised the diode's VGS to 0.87 V, and the PD series switch above it left
    the IBIAS pin at 1.53 V of 1.62 V; the gain fell to 7.4. Fix: the 36-unit diode stays, and the
    DAC's unit is wider than the diode's device (0.72 against 0.42 um, the same L).
19. **The function bench's first cut did not catch an early ready** (review table, R2-2). Run:
    a copy of the logic with ready raised on the edge that drives the final code gave 0 errors at
    tt, because the nominal macro's last vote (0) matched the first input (-10 mV). Fix: two
    wake-ups, the second with the pattern negated, so the first read after ready is checked on
    both signs.
20. **VBD settles later than the wake-up budget line says** (read from the main run's waveform at
    tt, a copy of the function deck of the signoff run of 4be92c5 that also saves VBD and VBT).
    The wake-up budget gave the bias lines about 0.5 us of the 0.8 us settle; VBT comes within 1 mV of its
    final value 0.75 us after PD falls, VBD 1.15 us after, i.e. 0.35 us into the search. Cause:
    IBIAS's 10 uA has to charge the gates of the 72 diode-side devices and the 65 trim units
    before the filter's 95 ns time constant matters. Effect at tt: during the sign votes VBD is
    5 mV low (the half unit about 4 % weak, 0.02 LSB); at the first vote on the 32-unit trial it is
    0.39 mV low (gm/ID about 8 at that VGS, sizing tables: about 0.1 LSB), and 0.05 mV at the last.
    The calib bench (8 seeds, 4 corners) includes this and is met. Not fixed yet: the read is
    at tt only; ss_cold is to be read, and the fix chosen between a start-up charge path on VBD
    and a longer settle (4 more cycles cost 0.2 us of the 4 us wake-up). Fixed by a start-up
    window (note 35): VBD within 0.2 mV at the first magnitude vote at every corner.

## The drawn preamp and latch

21. **Magic wrote no GDS for the devices.** Cause: layout/kit.py ran Magic inside its work folder
    and handed it a relative output path, which then pointed nowhere. Fix: the folder is made
    absolute first.
22. **LVS: the preamp's load bars were 0.16 um short.** Cause: the generated res_high_po bars
    extract at their drawn length, not drawn length + 0.16 um. Fix: the schematic's loads are three
    2/9.5 um bars in series a side, drawn at exactly 9.5 um (5.12 kohm a side, as the one 2/31 um
    bar before).
23. **DRC rpm.2, psdm.1 and nsdm.1 between repeated devices.** Cause: each generated bar or unit
    brings its own implant box, and neighbours at 1 to 2.2 um pitch left gaps under the 0.38 um
    spacing. Fix: one implant (and one rpm) rectangle over each row or bank.
24. **The pair's gain fell with 5.5 um units.** Cause: 24 x 5.5/1 um a side gave 8.73 at tt
    against 8.91 for 6 x 22/1 (a narrow-width effect of the model). Fix: 12 x 11/1 um a side
    (same 132/1 um): 8.90.
25. **DRC capm.2b, capm.11 and m3.3cd at the MIM capacitors.** Cause: the output m3 columns ended
    0.3 um from the bottom plates. Fix: they end 1.3 um away and reach the top plates on m4.
26. **The drawn preamp's row could not run with its neighbours listed as undrawn cells.** Cause:
    a cell with `layout = ""` in a drawn block's configuration makes the row wait for its layout.
    Fix: the bias, trim DAC, latch and switches come in through [spice] include there.
27. **LVS failed on the estimated wire-load capacitors** of both drawn blocks. Cause: an ideal C
    has no layout. Fix: removed; the extraction gives the wiring.
28. **DRC poly.2 between the latch's pair rows**, poly ends 0.04 um apart. Fix: the rows' diffusions
    0.5 um apart. **diff/tap.10**: the n-tap ran to the n-well's edge; it stops 0.3 um short.
29. **The clock coupled to OP alone** (1.04 against 0.17 fF extracted, a sign-dependent kick).
    Cause: the clock line ran down beside OP. Fix: ck comes down both sides of the axis, and the
    OP/ON tracks moved 0.9 um off the tail's clock track: 0.57 against 0.69 fF. Likewise dp's wire
    was longer than dn's (1.46 against 1.12 fF to OP/ON) and a VSS strap ran beside ON: equal
    starts, and one strap at the far left.
30. **The latch bench's supply current included the stand-in's charging current.** Cause: the
    preamp stand-in's common-mode source hung on vdd. Fix: its own reference source.
31. **The latch's two inner p-taps were floating.** Cause: they had li only, beside the
    cross-coupled NMOS where the dp and dn wires run over them, and reached VSS only through the
    substrate; Magic's latch-up rule passed with or without them (from the top VSS rail it reaches
    those devices around the n-well's ends, outside the block, a path a neighbour could close).
    Fix: each tap moved to 3.35 um off the axis under m1, with an m2 column to the bottom VSS rail;
    mirrored, OP and ON each gain 0.48 fF.

## Corners closed: switches and bias start-up

32. **PMOS halves sized on channel charge cancelled little.** Cause: the native NMOS's overlap
    charge is about as large as its channel charge (2.21 against 1.17 fC/um at tt), and the PMOS
    is near threshold at 0.9 V: at 20 um the charge INN drew on CAL rising fell only from 16.2 to
    13.4 fC at tt. Fix: the PMOS sized on the charge each half pushes out as it opens (the Qinj
    column of sizing/tables/switch.md): 30/0.35 um, 11.2 fC at tt, 5.7 fC at ss_hot.
33. **Narrow pfet_01v8 leak more than the tables say.** Cause: a 2/0.18 um device leaks 3.9 nA/um at
    ff_hot against 1.44 for the tables' 5 um device, so the switch block drew 9.3 nA in power-down.
    Fix: hvt for the inverter PMOS that sit off in power-down: 0.42 nA.
34. **The biasup bench's settle figure read 1.15 us at every corner.** Cause: when the first
    magnitude trial switches 32 units, their drains kick VBD by 0.4 to 1.3 mV for under 5 ns.
    Fix: the settle figure leaves out the 5 ns after the code change, and the kick is printed as a
    figure of its own (vbd_kick_mv). Its first run printed nothing: vdd was not saved (as note 15).
35. **The first filter bypass left a 0.5 mV step on VBD as it opened.** Cause: the channel charge
    of a 2/0.5 um native switch. Fix: 0.42/0.5 um. The window closes 0.68 to 0.89 us after PD
    falls; a later end is better for the settling (the bypassed time constant is shorter), and the
    first magnitude vote at 1.175 us bounds it.
36. **ngspice reports "Too many iterations without convergence" where a deck stops on its done
    flag.** Seen in the function, power and calib decks since the switches and the bias changed:
    the transient pauses on `stop when` with that message instead of "pause requested", then
    resumes from its last accepted point and stops at the second condition, 20 ns to 2.6 us later.
    The figures are read after the second stop. Check: calib seed 1 at tt (extracted core) run
    through a fixed stop time instead gave the same raw offset (-0.366 mV), residual (0.105 mV)
    and code (+1) as the README run's, whose first stop printed that message.

37. **Closed: the offset before trim seemed to spread more on the extracted core.** The README
    run at 984f400 (preamp and latch extracted, 8 seeds a corner) gave a sigma of 1.46 to 2.08 mV,
    the schematic run of the same circuit 0.73 to 0.99 mV; the hand estimate (pair 0.41 mV, latch
    3.1 mV over a gain of 9, loads) is about 0.7 mV. Cause: mostly which draws seeds 1 to 8 are.
    Over the 32 seeds of the mismatch record (doc/mismatch.md, commit 1ea3a5a, extracted) the
    sigma is 1.385 mV at ff_hot and 0.950 mV at ss_hot; its seeds 1 to 8 alone give 2.08 and
    1.65 mV, its seeds 9 to 32 give 1.12 and 0.61 mV. Neither drawn block spreads more when
    extracted: offset_preamp (preamp, bias and trim DAC at code 0, 16 seeds, tt) gives 0.597 mV
    extracted against 0.509 mV schematic, and offset_latch, the latch alone on a slow ramp at code
    0's common mode (VDD - 0.477 V) at ff_hot, 12 seeds, gives 6.22 mV extracted against 15.1 mV
    schematic at its own input (`signoff sim signoff/gustwake.toml offset_latch --corner ff_hot
    --samples 12`, with and without --schematic, at 94043f1) (the earlier trace, at VDD - 0.65 V at tt: 5.09 against 7.57 mV).
    Why the schematic latch spread more than the extracted one was traced later (note 53: the
    bench's time step, not the draws); no row reads the offset before trim, and every residual of both records is within 0.25 mV. The hand estimate is
    low because the latch's own offset is larger than the 3.1 mV assumed: about 0.9 mV at the
    preamp's input at ff_hot (6.2 mV over a gain of 7.0).

## Model, logic bench and flow

38. **The logic bench's first run counted 701 unknown outputs on known values.** Cause: Icarus
    13.0's `$isunknown` returns 1 for a concatenation of known bits. Fix: the monitors test
    `(^v) === 1'bx`.

39. **The model's delay at 1 mV was first read with an offset in the model.** Cause: the delay
    bench of the model left its offset at the default draw (-0.52 mV at seed 1), so +1 mV was
    1.52 mV of overdrive and -1 mV only 0.48 mV. Fix: benches/model/tb_delay.sv sets the offset
    to the transistors' threshold at code 0 from the same run.

40. **One delay law for both edges overstated the falling decision by 12 to 15 %.** Cause: OUTP
    rises 0.07 to 0.16 ns later than it falls at every overdrive (the path from the StrongARM to
    OUTP is not symmetric in delay; not traced further), and the first fit took the slower edge
    only; the row's worse-of-both figure hid it. Fix: T0 and TAU for each edge, each fitted on its own edge, and
    delay_error_pct is the worse of the two edges' errors.

41. **The first noisy calibration runs were void.** Cause: the runner of the command benches took
    ngspice's "doAnalyses: Too many iterations without convergence" for a failure; that message
    is the pause on `stop when` in the whole-macro decks (note 36). Fix: the runner judges
    ngspice's exit code, lines with "Error", and the figures, each of which must be there.

## Hysteresis, the second channel and the shared bias

Figures in these notes are from `signoff sim` runs with the preamp and latch extracted and the
other blocks schematic, unless a note says otherwise.

42. **Two channels' loads left VBD 4.71 mV off at the first magnitude vote** (ss_hot, biasup with a
    second preamp, trim DAC and latch on the same lines, the bias of commit 1c8b9af). Cause: IBIAS
    alone charged the diode's gates and, through the start-up window, all of VBD: the lines
    settled with C over the 36-unit diode's gm, about 115 ns with one channel's load and 200 ns
    with two at ss_hot. A longer settle count would have cost the 4 us wake-up. Fix: a native
    follower drives the diode's gates from its drain (node nd); the follower carries the lines'
    charge and the loop, not the load, sets the settling: both lines within 0.1 mV by 0.29 us
    after PD falls with either load, VBD 0.050 mV or less off at the vote at every corner and
    crossing. The loop is compensated on nd (20 kohm, 0.5 pF) and its margin is a row
    (bias_loop_margin, at least 45 degrees).
43. **IBIAS was starved at ss_cold, in the bias as first drawn too.** The IBIAS pin sat at 1.43 V
    and about 9.2 of the 10 uA flowed (the bias block drew 27.6 uA, not 30); the first follower
    (10/0.6 um) made it worse, the pin at 1.57 V. Cause: the lvt 4/0.5 um power-down switch in
    series with the diode cannot pass 10 uA once its source is above about 0.82 V at ss_cold.
    Fix: the switch at 20/0.5 um and the follower at L = 0.55 um: the pin at 0.99 V. The gain at
    ss_cold rose from 10.09 to 10.64 and the trim range there from 15.49 to 15.77 mV.
44. **The follower at L = 0.5 um put nd at 0.36 V at ff_hot**, the diode units near the edge of
    saturation and their current 1.2 to 1.7 % low. Fix: L = 0.55 um, nd at 0.48 V.
45. **The loop-margin bench's first cut read 72 degrees against 62 at tt.** Cause: it took the
    diode units' gm alone; the 36 long units' gate-drain capacitance (-0.35 pF in the loop) adds
    lag. Fix: gm + j omega Cdg, from the operating point; the bench then agreed within about 1
    degree with Middlebrook's voltage injection on a scratch copy of the cell.
46. **The latch's reset-noise estimate first read 39 uV at ff_hot at the latch's input.** Cause:
    it referred the charge sampled on a and dp through the integration part's model (charge over
    gm T_int); a transient check showed a charge on a counts about 7 times more than that (1.35 mV
    against 0.19 mV per 96 aC) and one on dp about 1.5 times. Fix: the deck refers the reset
    noise through sensitivities measured on clocked latches with 0.1 fC drawn from a or from dp:
    202 uV at the latch's input at ff_hot. Its first reset .noise stopped: the input source had no
    AC value (fixed, AC 1).
47. **Verilator stopped with two top modules** once both co-simulation wrappers were in the logic's
    file list, and ngspice took `--top-module` as an option of its own. Fix: the build runs
    `ngspice -b -- vlnggen --top-module NAME`, the name taken from the model being built.
48. **A comment line starting with "// Verilator" stopped Verilator** (BADVLTPRAGMA: it read the
    comment as a pragma). Fix: the wrapper's header reworded.
49. **The crosstalk figure read 88.7 uV with a floor of 224 uV at tt** (the dual bench's first
    version, before the logic and the follower bias). Cause: the crosstalk cycles began 3 cycles
    after ready, with VBD still 6.7 mV below its final value and settling with a time constant of
    about 0.33 us, so channel B at code +63 drifted 9.3 mV at its output over the cycles compared.
    Fix: 60 held cycles before the figure; then 0.17 uV, floor 0.22 uV.
50. **Crosstalk read at channel B's calibrated code showed nothing** (0.03 uV). Cause: without
    mismatch B's code is 0, every trim unit sits on VDD and VBD never reaches OP_B. Fix: the
    crosstalk is read in an override wake-up, B at +63 and A switching about +32 (56 of A's units
    change sides every cycle).
51. **One offset_latch run in six read its first decision.** Schematic, ff_hot, 12 seeds: seeds 3
    and 8 read -29.9 and -29.7 mV, the start of the ramp: OUTP crossed VDD/2 at the first clock
    edge, from the latch's start at the operating point. Fix: the measure leaves out the first two
    decisions; those seeds then read -25.7 and -21.9 mV, decisions well into the ramp.
52. **The drift bench's first runs were void** ("Cannot read environmental variable ROOT"). Cause:
    the command benches' runner replaced $ROOT in the deck but not in a file the deck includes,
    which ngspice reads as an environment variable. Fix: the runner sets ROOT for ngspice. A check
    of the bench at one corner (the code found at tt carried to tt) gave a drift of 1 to 3 uV.

## The whole macro drawn

53. **The latch's offset spread 15.1 mV on the schematic against 6.22 mV extracted** (offset_latch,
    ff_hot, 12 seeds, note 37). Traced in two steps. The draws: every device of both netlists
    draws its own threshold shift, uncorrelated with the others, at the kit's sigma (the delvto
    of all 37 devices read at an operating point over seeds 1 to 40 in each netlist: the 4/0.15
    um input devices 7.16 and 6.76 mV against the kit's 6.89 mV, the 1/0.15 um NMOS 19.8 and
    20.8 mV against 20.4 mV), so neither netlist draws mismatch otherwise than the kit intends.
    The cause is the bench's time step: at ngspice's default largest step (0.2 ns there) the
    schematic latch, with no wiring capacitance, regenerates within one step and took isolated
    wrong decisions far from its threshold (seed 1: OUTP high at -20.3 and -17.3 mV, then steady
    from -1.8 mV), and the figure read the first of them. Fix: the deck's largest step is 20 ps
    (seed 1 of either netlist moves by at most one ramp step, 0.2 mV, from 20 to 10 ps). At
    14d509f, 24 seeds: 8.69 mV schematic, 7.76 mV extracted, a variance ratio of 1.25, inside the
    draw's own spread (95 % bounds of about 0.43 to 2.3 for 24 seeds a side). No row reads the
    bench; the calib decks already take 0.1 ns steps (doc/design.md, Benches). The latch's offset
    at the preamp's input at ff_hot is then about 1.1 mV (7.76 mV over a gain of 7.0).
54. **The drawn switches inject other charges than the schematic's.** On CAL falling at tt, INP
    and INN drew -0.79 and 1.20 fC extracted against 1.37 and -1.84 fC on the schematic; at
    ff_hot on CAL rising, -3.05 against 2.50 fC (switch bench, signoff/gustwake_inswitch.toml).
    Cause: not traced; the likely paths are the gate lines beside the PMOS halves (INP to CALE
    1.98 fF, INN to CALF 2.12 fF and to CALD 1.12 fF extracted) and the m2 columns across each
    switch (8.4 fF between its two sides). No row reads these charges; the calibration's
    residual, which they could move, is held on the macro with the switches extracted.
55. **The bias's resistors were simulated 11 % low on the schematic.** Cause: Magic extracts a
    drawn 0.35 um res_high_po bar as the kit's 0.35 um bar model (sky130_fd_pr__res_high_po_0p35)
    at its drawn length, which reads 11 % above the generic device at the same size: 21.6 against
    19.4 kohm at 0.35/19 um and 33.8 against 30.1 kohm at 0.35/30 um, at tt. LVS compares no
    resistor bodies, so it matched either way. Fix: XRZ and XRF name the 0.35 um bar model. The
    loop's least margin on the schematic moved from 60.83 to 60.89 degrees at tt and from 53.32 to
    53.38 at ff_hot.
56. **The bias's short wake-up deck gave a figure that signoff would not judge.** Cause: a figure
    about forty times under its limit (0.0133 against 0.5 mV) reads to signoff like one printed
    without its unit's prefix; the whole-macro biasup figures (a few uV at ss_hot, extracted) met
    the same. Fix: both benches list their millivolt figures in as_printed.
57. **The start-up window closes later on the drawn bias.** tc carries 24 fF of wiring (its track
    across the device row and its riser to XCTM) beside the 0.2 pF capacitor: st falls 0.647 us
    after PD at tt (0.540 us on the schematic) and 0.702 us at ss_hot (0.591 us), and VBD comes
    within 0.5 mV of its final value at 0.76 and 1.15 us (0.17 and 0.26 us on the schematic). At
    the first magnitude vote VBD is still within 0.13 mV at every corner with two channels'
    loads (row bias_settle_drawn). Not mended: XTP placed beside XTR and XT1N would shorten the
    track.
58. **DRC difftap.3 between the trim DAC's logic columns** (48 in KLayout, 144 in Magic). Cause:
    the columns took the latch's 1 um pitch, but the 0.42/0.18 um devices' diffusions are 0.76 um
    long, which left them 0.24 um apart. Fix: a 1.05 um column pitch.
59. **LVS shorted the half unit's middle node hm to d5 in the unit-length fault's copy.** Cause:
    with 1.2 um units the via pads at UH_A's source moved in with the unit's end and landed on
    d5's m2 column over the same unit column; the 12 um drawing was clean. Fix: d0 and d1, which
    have units in the centre column only, take the two column slots nearest that source, and the
    script stops the build if any bit column comes within spacing of hm's pads.
60. **The drawn trim DAC left 0.258 LSB of the hysteresis step at ss_hot** (row hyst_settle, at
    most 0.25; 0.216 with the trim DAC's schematic, the other blocks extracted). Cause: its
    wiring on OP and ON and the bit nets: OP and ON ran 0.4 um apart for 66 um (6.3 fF between
    them, twice that for a differential step), and each unit's drain reached its bit's m2 column
    on an m1 jog of up to 11 um beside the row's VBD line (d5 90 fF, 38 fF of it to VBD). Fix:
    the columns beside the drains (d5 46 fF, 10 fF to VBD) and OP, ON 1.2 um apart (3.2 fF):
    0.247 LSB (`signoff sim signoff/gustwake.toml hystep --corner ss_hot`). The margin is thin; the
    rest of the trim DAC's share was not traced.
61. **The unit-length fault's layout broke after that move.** Cause: each drain's m1 jog was drawn
    from its column's x to the drain's, assuming the column lay left of the drain; with 1.2 um
    units the drain (+0.745 um) lies left of the columns, and the jog missed both cuts (256 m1
    and via1 enclosure errors, an LVS mismatch). Fix: the jog runs from the smaller x to the
    larger; at 12 um units the drawing is the same polygon for polygon.
62. **Dummies cost a fifth of every whole-macro simulation.** The first drawings had 40 dummy
    units in the trim DAC's ring and 48 in the bias's, each a transistor in the extraction: one
    calib sample at tt took 206 s extracted, 166 s with the dummies cut from a copy of the
    netlist and 143 s on the schematic (one run each, side by side). Fix: each ring side one
    device where the kit's models allow it: the side columns are single devices spanning every
    row (W 31.52 um in the trim DAC, 24.17 um in the bias, L 12 um), the bias's top and
    bottom rows three gates end to end on one diffusion (17.7 um each). A single device for a
    whole row (L 53.7 and 91.2 um) drew, passed DRC and LVS, and stopped ngspice: the kit's models
    end at L = 20.2 um for these widths. The trim DAC's top and bottom rows stay five units each.
    Dummies: 12 and 8 devices, was 40 and 48.


## The tops drawn

63. **The model's one-pole settling understated the hysteresis step left at the next decision**
    (0.182 LSB against the transistors' 0.247 at ss_hot, blocks extracted, top schematic). Traced
    at ss_hot on scratch copies of the hystep deck: from 3 ns on every 8 LSB step settles as one
    exponential of 6.74 to 6.9 ns, not the gain's 1/(2 pi f3dB) of 6.60 ns (an ideal current step
    into OP, the trim DAC static, settles with 6.85 ns), and it starts at 1.13 to 1.21 of its
    size (0.78 for the mu transition): the code reaches the trim current about 1.5 ns after the
    falling edge, and the bit nodes d2..d5 dip 60 to 160 mV in the switch-over and recover
    through the new switch, drawing charge from OP and ON. Holding VBD with 1 uF moved the step
    by 0.0045 LSB, holding the latch's clock low by at most 0.002. Fix: modelcheck fits the
    model's TAU_OUT_NS and a start factor K_STEP to a transient of the four 8 LSB transitions on
    the top (benches/model/mc_step.sp); the model leaves 0.2585 LSB where the transistors leave
    0.2587 at ss_hot on the same netlist.
64. **The first step-fit file broke the datasheet's plot reader.** Cause: the fitted shares were
    appended to model_fit.txt, whose reader rejects unknown headers. Fix: they go to
    step_fit.txt.
65. **A schematic top listed as a cell brings its leaves' schematics with it.** signoff writes a
    listed schematic top together with its leaves' schematics, after the extracted leaves;
    ngspice keeps the first definition and only warns. A scratch configuration made that way gave
    a delay of 0.574 ns against 0.806 with the leaves extracted, because it listed the top before
    them. No committed configuration lists a schematic top; scratch comparisons list it last.
66. **The top's VBT shields met the preamp's capacitor under the MIM** (capm.8, via2 within
    0.1 um of capm: 50 errors in Magic). Cause: the shields were tied to the grounded bottom
    plate at points inside the capacitor's outline. Fix: one via2 a shield on the plate's strip
    outside capm.
67. **A VBT shield crossed VBT's own m2 exit** (found by reading the script before the first LVS
    ran). Cause: the OP-side shield ran up to the top of its cage, across VBT's horizontal run.
    Fix: that shield stops below the run, and the cage closes over the top on the other side.
68. **The two-channel top's VBD stub shields failed met3.6** (0.20 um^2 against 0.24). Cause:
    0.4 x 0.5 um via stacks to m4. Fix: 0.5 x 0.5 um stacks.
69. **The first supply taps to the latch and the switches were 0.5 um of m1**, the rails' own
    width: 1.4 mA at the metal's DC limit against the latch's peak of a few mA. Fix: 1.5 um taps
    outside each block (4.2 mA), their via arrays widened to match.
70. **The drawn top left 0.268 LSB of the hysteresis step at ss_hot** (row hyst_settle, at most
    0.25; 0.247 on the blocks wired by hand). Cause: the step settles with the preamp's load
    (5.1 kohm at tt) on C_L (a 19.4 um MIM, 765 fF at tt) and about 230 fF of devices and wiring,
    tau 6.7 to 6.9 ns at ss_hot, and the top's switches and wiring add about 0.013 LSB. Tried on
    the extracted top (`signoff sim signoff/gustwake.toml hystep --corner ss_hot`, redrawn copies
    of the preamp): C_L of 18.85, 18.6 and 18.3 um gave 0.232, 0.217 and 0.199 LSB, and the
    preamp's noise at ff_hot 67.0, 67.6 and 68.3 uV (65.6 at 19.4 um), against the 70 uV stretch
    row. Fix: C_L 18.6 x 18.6 um (704 fF at tt): 0.217 LSB at ss_hot, 0.167 at ss_cold; noise
    67.6 uV at ff_hot. The capacitors are placed by their plates' top and outer edges, so the
    plates' ties and the top's vias stay where they were.
71. **Make-before-break drive of the trim switches, tried for the same step, gained too little to
    draw.** At a code change the off-going switch's gate falls one gate delay before the
    on-coming one rises (the parking gate tmb falls with its inverter; the NOR's output rises
    through two series PMOS only after tmb or tsb has fallen), so the bit node dips (schematic,
    ss_hot: d2 218 mV at su, d5 207 mV at mu). Tried: each bit's parking switch on its own
    skewed inverter from TMk (NMOS 0.42/1, PMOS 1/0.18) and the TS inverter at 1.68/0.18. On the
    hand-wired bench with the trim DAC's schematic the step went from 0.2162 to 0.2130 LSB at
    ss_hot (md better by 0.027, mu worse by 0.028: bits leaving OP move early and bits arriving
    move late); on an edited copy of the top's extraction (the added devices without wiring),
    from 0.2684 to 0.2453. The drawn trim DAC's sign path costs more than its schematic's (tsb and
    TS carry 13.7 and 12.8 fF across all six slices from a 0.42/0.18 inverter: tsb falls 0.66 ns
    after the edge against 0.20 on the schematic). Not drawn: alone it leaves 0.245 LSB, and an
    instant step would still leave about 0.20 (8 exp(-25/6.8)); the capacitor of note 70 gives
    the margin.
72. **The trim DAC's own configuration stopped at its row once its bench ran on the top.** Cause:
    the trim deck had been moved onto the extracted top, which the trim DAC's configuration
    (signoff/gustwake_trimdac.toml, no top in it) does not define, so signoff found no trim DAC
    in the bench (fresh-clone CI at 10c702b). Fix: the trim deck wires the blocks by hand again,
    with the top's wiring as bench capacitors, like the preamp deck that the preamp's
    configuration shares.
73. **The first fresh-clone CI with both tops drawn took 44 min 9 s** (10c702b), over the 40-minute
    bound. Cause: the crosstalk deck (530 to 570 s a corner on the extracted two-channel top at
    0.1 ns steps) was started last, 1816 s into the whole macro's run, because signoff starts
    benches in the order of the rows that read them and the crosstalk row stood near the end;
    the run's last 8 minutes held only it and dual_power. Tried: the crosstalk deck at 0.2 ns
    largest step, which halves it, moved the figures it compares by up to 18 uV (ff_hot: shift
    0 uV at 0.1 ns, 18 uV at 0.2 ns; tt: 8 and 10 uV), the size of what it measures, so the step
    stays 0.1 ns. Fix: the two-channel rows lead the project's own rows, so crosstalk and
    dual_power start beside the locked rows' benches.
74. **The final commit's fresh-clone CI took 41 min 50 s**, green and with every figure equal to
    1faa939's run, which took 39 min 28 s. Cause: the same work took 306 CPU-minutes against 285
    on the same 8 cores (the whole macro's configuration 2433 against 2298 s), so the bound holds
    only on a quiet machine. Not mended. The levers left: the crosstalk deck's 2,200 CPU-seconds
    (its warm-up and second held search are each a fifth of it), biasup's full-length wake-ups
    (about 700 CPU-seconds; the bias's own configuration already uses a short deck), and the
    drawn configurations' jobs beside the first eight calib samples, which then take twice
    their time.
