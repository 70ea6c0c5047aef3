gustwake: design review table
=============================

Each finding of the design reviews: the failing case, its severity, the fix (or the reason for
none) and the test or run that covers it. Severity: **high**, a row of the specification missed
or a wrong decision; **medium**, a row at risk at a corner or a check that could not run;
**low**, margin or report only. "signoff run" is `signoff run signoff/gustwake.toml`; the
README's table names the run whose figures stand there, and whether they are schematic or
extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - Six bits in all: 31 steps a side must reach 12 mV (LSB >= 0.387 mV) with no step over
       0.4 mV, and the LSB moves about 1.6x from -40 to 125 C, so trim_range or trim_step fails
       at every design point.
     - high
     - Sign and 6-bit magnitude: 63 steps a side, LSB window 0.19 to 0.40 mV.
     - trim bench, four corners (rows trim_range, trim_step).
   * - DR-2
     - The search rounds down: residual in (-1 LSB, 0], 0.35 + 0.15 mV at ss_hot against 0.5 mV.
     - high
     - A half unit sinks from ON while CAL = 1, so the search lands on the nearest code.
     - calib bench, 8 seeds, four corners (row residual_offset); the logic's bench around the
       model, tests/logic/tb_logic.sv case a (row logic_bench): offsets at k+0.1 and k+0.9 LSB of
       both signs, each against the model's nearest code.
   * - DR-3
     - Gain and noise budgeted at the benign corner: at ff_hot noise about 86 to 90 uV against
       100.
     - high
     - Noise and share budgeted at ff_hot; C_L 750 fF a side (the kit's channel noise factor is
       about 1.6).
     - preamp bench, four corners (rows preamp_noise, preamp_gain, noise_share); crossings
       record (doc/crossings.md).
   * - DR-4
     - The clock toggled in power-down: 2.2 to 2.6 uA against 2 uA at ff_hot.
     - high
     - The PD gate is the only stage at the CLK pin; bench buffers on a supply of their own; the
       power-down average starts after its entry settles.
     - power bench at ff_hot with the clock running (row powerdown_current); latch bench
       (ipd_latch_na).
   * - DR-5
     - The bias current kept flowing in power-down: 10 uA through the clamped diode.
     - high
     - A series switch opens the diode branch; separate devices clamp VBD and VBT; the bench's
       IBIAS mirror hangs on the measured VDD.
     - power bench, ipd_ua at ff_hot (row powerdown_current).
   * - DR-6
     - Code -64 wrapped to zero trim: full offset with ready = 1.
     - high
     - Sign first, then a 6-bit magnitude: -63..+63, no wrap.
     - tests/logic/tb_logic.sv case a (row logic_bench): offsets of +-63.3 to +-200 LSB end at
       the end codes, never at 0.
   * - DR-7
     - The input switches barely conducted at ss_cold: kilohms of noise, and a calibration path
       unlike the run path.
     - high
     - Transmission gates of a native nfet_03v3_nvt and a PMOS, at most 350 ohm at every corner
       and crossing.
     - switch bench (project row switch_ron): 120 to 180 ohm at the four corners (README run),
       78 to 180 ohm at the crossings (doc/crossings.md); preamp bench's noise_src_uv beside
       noise_uv.
   * - DR-8
     - pd_req taken unsynchronised: an illegal state, a 1-0-1 glitch of pd, a decision cut
       short.
     - high
     - One 2-flop synchroniser for both edges; reset asserted at once, released on a clock edge;
       pd from one flop on the falling edge.
     - tests/logic/tb_logic.sv cases b and e (row logic_bench): 420 pd_req pulses of 0.5, 1 and
       2 cycles at four phases in every mode and the override path, with monitors for pd pulses
       shorter than a cycle, illegal modes and the end state; tests/logic/tb_reset.sv (row
       logic_reset): outputs known from power-up and from reset in every mode, clock running or
       stopped.
   * - DR-9
     - The trim node's capacitance followed the sign: 0.07 to 0.2 mV of sign-dependent offset.
     - medium
     - Each bit has its own three switches; the half unit has a dummy switch to OP.
     - threshold bench, clocked threshold at t = -1, 0, +1 (project row step_asymmetry): 0.008
       to 0.012 mV (README run).
   * - DR-10
     - A blanket long-L rule for leakage would take the delay to 3.6 to 4.9 ns at ss_hot.
     - medium
     - Minimum-L logic (hvt PMOS for leakage); only the StrongARM tail long.
     - delay bench at ss_hot (row decision_delay); power bench at ff_hot.
   * - DR-11
     - The offset before trim as a magnitude reads its sigma about 40 % low.
     - low
     - raw_offset_mv printed signed; only the residual is a magnitude.
     - calib bench (row offset_before_trim, sigma).
   * - DR-12
     - A tail on the trim units' line sits in triode at ss_cold.
     - high
     - Two lines: VBT (wide, low overdrive) for the tail, VBD (long L) for the trim units.
     - preamp bench's tail_margin_mv at each corner (project row tail_margin): 113.9 mV or more
       (README run).
   * - DR-13
     - A calibration bench that restarts the transient for each search step takes hours.
     - medium
     - Both searches and the calibration in one transient, one step a cycle.
     - the CI time and one calib run's time (README).
   * - R2-1
     - The half unit rounds the wrong way for negative codes: +10.4 LSB ends at -9.
     - high
     - The negative branch adds one to the final magnitude, limited to 63.
     - tests/logic/tb_logic.sv case a (row logic_bench), +-10.4 LSB among the offsets; calib
       bench at every corner.
   * - R2-2
     - ready rose while OUTP still held the last calibration vote: a false first read.
     - high
     - ready rises one falling edge after cal = 0 and the final code.
     - function bench, two wake-ups with the pattern negated (rows function_typical,
       function_corners); tests/logic/tb_logic.sv case d (row logic_bench): the first read with
       ready = 1 against an input opposite the last vote; planted fault early_ready, caught by
       logic_bench.
   * - DR-14
     - The preamp bench found noise contributions by schematic device names: on the extracted
       preamp the run is void and four rows fail.
     - high
     - The share is summed by instance path in a post script (benches/noise_share.py, pytest
       cases in tests/test_noise_share.py); the noise figure no longer depends on it. Inner
       nets that benches probe are labelled in the layouts.
     - preamp bench at four corners on the extracted preamp (README run: noise 37.9 to 67.3 uV,
       share 11.0 to 12.5 %); the drawn preamp's configuration (SIGNOFF PASS); the latch-noise
       and harness benches hold the latch's labelled nets on its extraction.
   * - DR-15
     - The planted fault on the preamp's schematic capacitor is disarmed once the preamp is
       drawn.
     - medium
     - Circuit faults sit in blocks that stay schematic; the drawn preamp's slip is a layout
       fault planted in the layout script and rebuilt in its build step.
     - the faults check (README run): trim_unit_length_slip caught by trim_step,
       tail_unit_width_slip (moves the model's gain) by preamp_gain, early_ready and
       hysteresis_sign_swap (logic) by logic_bench; the layout faults op_via_missing,
       s1p_gate_via_missing and latch_vdd_tap_missing by LVS in the preamp's, the switches' and
       the single top's configurations.
   * - DR-16
     - A longer settle overruns the whole-macro decks' fixed stop times: every calib run void.
     - medium
     - The decks stop on their done flags, with stop times that leave room for a settle count of
       up to 28.
     - function, power and calib (2 seeds) at tt with the logic built at SETTLE = 28, on a copy
       of the tree with the decks of commit 4b36e74 (2026-12-25): every deck gave its figures
       (wake-up 4.025 us, errors 0, residual 0.105 mV or less).
   * - DR-17
     - CI at 37 min before the drawn core; the analog configurations add 6 to 9 min.
     - medium
     - Analog configurations run beside the models run; the whole-macro decks' time step chosen
       from a comparison; the logic fault on the Icarus bench (a few seconds) instead of the
       function bench.
     - ``.ci/run`` on a fresh clone at 4f33bea, 8 idle cores: 25 min 18 s (whole macro 1469 s,
       latch 103 s, preamp 31 s, side by side); at b56b790, with the model, logic and flow
       benches: 27 min 45 s, part of it beside other runs (whole macro 1624 s, its three faults
       134 s against two in 174 s before); one calib sample 123 to 134 s at tt and ss_cold
       (README, Commands); the step comparison in doc/design.md, Benches.
   * - DR-18
     - The hysteresis step was budgeted with the typical time constant: hyst = 3 (an 8 LSB step)
       at ss_hot, about 6.7 ns extracted, leaves 0.15 to 0.22 LSB at the next decision.
     - medium
     - The step left at the next decision is held to at most 0.25 LSB at every corner, on the
       extracted preamp.
     - hystep bench at four corners on the extracted top (project row hyst_settle): 0.217 LSB at
       ss_hot, 0.167 at ss_cold, 0.064 at tt, 0.022 at ff_hot (README run; 0.268 at ss_hot
       before the load capacitors went from 750 to 700 fF, design notes, 70); with the preamp
       and latch alone drawn, the same at 0.05 ns largest step at ss_hot (0.21996 against
       0.2199); 0.217 LSB at most at the six crossings (doc/crossings.md, before the tops were
       drawn). The model's fitted settling leaves 0.2155 LSB at ss_hot where the transistors
       leave 0.2158 (design notes, 63).
   * - DR-19
     - The shared bias did not settle before the first magnitude vote with two channels: VBD
       4.71 mV off at ss_hot against 0.5 mV; a longer settle cannot fix it within 4 us.
     - high
     - A native follower drives the trim diode's gates from its drain (a beta helper), so the
       lines settle in a time set by its loop, not by their load, in the one bias cell that both
       tops use; the loop's phase margin is a project row.
     - biasup with one and with both channels' loads at four corners (rows vbd_settle,
       vbd_settle_dual): 0.056 and 0.157 mV worst (ss_hot and ss_cold, README run, with the tops'
       wiring); at the six crossings (doc/crossings.md); biasloop (row bias_loop_stability, at
       least 45 degrees): 54.47 degrees or more (README run); wake-up 3.425 us for both tops (rows wakeup_time, wakeup_time_dual).
   * - DR-20
     - The two-channel supply had no limit and cannot meet the single macro's 320 uA.
     - medium
     - The single top keeps the 320 uA row; the two-channel top is held to 640 uA at tt and 2 uA
       in power-down at ff_hot, project rows.
     - dual_power bench (rows dual_supply, dual_powerdown): 486.2 uA at tt, 0.158 uA at ff_hot
       (README run).
   * - DR-21
     - The new benches had no CI budget; a two-channel calib bench over 8 seeds at four corners
       would pass the 40-minute bound.
     - medium
     - No threshold search and no two-channel calib bench in CI: the crosstalk read inside the
       dual deck, the widths from the trim bench and the logic bench, the calibration of both
       channels with mismatch on the model in CI and on transistors as a recorded make target;
       one dual run timed at tt first.
     - one dual run at tt: 353 s; ``.ci/run`` on a fresh clone at c2b9821: 32 min 13 s
       (README, Commands); modelcheck's two-channel
       yield at four corners (README run: every residual within 0.25 mV, largest 0.242 mV);
       doc/dualcal.md (make dualcal at bf82fe4, 8 seeds at ss_hot and ff_hot: 32 of 32
       channel residuals within 0.25 mV, worst 0.181 mV).
   * - DR-22
     - Near the end codes the hysteresis window narrows and shifts: t_run = +61 at h = 4 gives a
       6 LSB window centred 1 LSB low; the sum t_run - h reaches -67, past 7 bits.
     - low
     - The window is stated as centred for abs(t_run) <= 63 - h; the sum is 8 bits signed,
       saturated at +-63; the logic bench covers abs(t_run) from 63 - h to 63.
     - tests/logic/tb_logic.sv (row logic_bench): run codes from 63 - h to 63 of both signs,
       windows from input ramps (t_run = 61: 6.04 LSB centred 1 LSB low; 63: 4.02 LSB centred 2
       LSB low); trim bench's win4_p63_mv (1.06 mV at tt); the datasheet states it.
   * - DR-23
     - The calibrated threshold drifts with temperature: the LSB grows 35 % from ss_cold to ss_hot
       while the raw offsets grow 10 to 22 %; every row calibrates and measures at one
       temperature.
     - medium
     - The drift is measured and the datasheet states it with the recalibration condition.
     - doc/drift.md (make drift at b63c5b9, 8 seeds): each seed calibrated at ss_cold and
       ss_hot, then woken at the other with the code found there in override; the threshold
       moved by at most 0.293 mV (seed 7, code -5), 1.8 uV/C. Datasheet, Conditions of use: wake
       again after a die temperature change of more than 50 C (estimated for codes up to 17).
   * - DR-24
     - Design note 37's gap between extracted and schematic offsets is mostly which draws seeds 1
       to 8 are; the latch trace ran at VDD - 0.65 V, not where the offset is taken.
     - low
     - The 32-seed figures quoted; "spreads more when extracted" dropped; offset_latch run at
       code 0's common mode (VDD - 0.477 V) at ff_hot, extracted and schematic; note 37 closed.
     - design notes, 37: mismatch record seeds 1 to 8 against 9 to 32 (2.08 against 1.12 mV at
       ff_hot, 1.65 against 0.61 at ss_hot); `signoff sim signoff/gustwake.toml offset_latch
       --corner ff_hot --samples 12` with and without --schematic at 94043f1 (the latch as now): 6.22 mV
       extracted, 15.1 mV schematic at the latch's input; the gap traced to the bench's time step
       (design notes, 53): at 14d509f, 24 seeds, 7.76 mV extracted, 8.69 mV schematic.
   * - DR-25
     - The preamp gain was held only at its highest-gain corner (10.1 at ss_cold); 7.04 at
       ff_hot, so an 11 % slip of load or tail would pass the row.
     - medium
     - A project row holds the gain at 6 or more at every corner.
     - preamp bench at four corners (project row preamp_gain_all): 7.09 at ff_hot, the least
       (README run).
   * - DR-26
     - Large trim codes were never calibrated on transistors: the largest code found in 32 seeds
       is 12, TM4 and TM5 never kept, and the model leaves out the units' mismatch.
     - medium
     - A calib variant with a bench offset of about 11 and 5 mV (a kit NMOS mirror sinking a
       current from one preamp output), a few seeds at ss_hot and ff_hot, as a recorded make
       target (CI's time kept for the two-channel benches).
     - doc/bigoffset.md (make bigoffset at 18bb8aa, 3 seeds a case): offsets of +10.8 to +12.9 mV
       and -6.5 to -8.1 mV, codes -35 to -44 (TM5 kept) and +21 to +28 (TM4 kept), every residual
       within 0.131 mV.
   * - DR-27
     - The latch noise estimate left out the reset (precharge) noise: about 194 uV at the latch's
       input at ff_hot, the latch term at the macro's input 40 to 49 uV.
     - low
     - A reset-phase .noise, referred through sensitivities measured on clocked latches, added
       in quadrature; referred_uv includes it and modelcheck takes it.
     - latchnoise at four corners (README run, extracted latch): reset part 202 uV at the latch's
       input at ff_hot; the latch term at the macro's input 26.7 to 30.2 uV at tt and 39.7 to
       48.9 uV at ff_hot; modelcheck's noise a vote 82.2 uV at ff_hot (was 77.1).
   * - DR-28
     - The bias loop's stability bench read the units' gm and cdg by device name; once the bias
       is drawn its devices are renumbered, the vectors are missing and bias_loop_stability
       fails with the circuit unchanged.
     - medium
     - biasloop reads only nets labelled in the layout (nd, nbd, tc, st): the units'
       transadmittance from a replica unit in the bench held at the operating point's nd and
       nbd.
     - biasloop at four corners on the schematic, both methods (at d7ff44a): 60.83, 74.18, 67.59
       and 53.32 degrees against 60.90, 74.23, 67.67 and 53.37 by device name at tt, ss_cold,
       ss_hot, ff_hot; on the drawn bias, row bias_loop_stability (README run): 61.16, 82.04,
       67.99 and 54.47 degrees.
   * - DR-29
     - The model check keeps a schematic top of its own (its delay deck includes the top's
       schematic and starts the SR latch from an inner node).
     - medium
     - modelcheck lists the top in its cells (last: a schematic top would bring its blocks'
       schematics, design notes, 65) and its delay deck drops its own include; the latch is set
       by five decisions at -1 mV before the measured edge; modelcheck's first line names the
       top's netlist it compared, read from the top's subcircuit.
     - modelcheck at four corners on the extracted top (README run, row model_delay_agreement;
       its log names gustwake extracted); on the schematic top before and after the change at
       tt and ss_hot, all twelve delays equal to 6 digits.
   * - DR-30
     - Drawing the leaves and the tops adds configurations with DRC, LVS, extraction and a bench
       at four corners, and fault builds that redraw every GDS, against the 40-minute CI bound.
     - medium
     - The bias's own row runs a short deck (benches/biasup_dual.sp); a fault's build redraws
       only the layout its row reads; the dummy rings of the trim DAC and the bias drawn as few
       devices as the kit's models allow (design notes, 62); crosstalk in a deck of its own and
       the dual deck cut to its two calibrating wake-ups (623 to 293 s at tt); the two-channel
       rows lead the project's rows, so their long decks start beside the locked rows' benches
       (design notes, 73); each configuration's time in the README. Timed on the extracted top
       at tt before the list was fixed, outside CI, beside other runs: one calib sample 162 s,
       the dual bench 317 s, crosstalk 475 s.
     - the fresh-clone CI time, per configuration (README, Commands): 39 min 28 s at 1faa939
       (the whole macro's configuration 2298 s, the others 16 to 590 s), but 41 min 50 s at
       216cbe0 with the same circuits and figures, so the bound is not met reliably (open);
       44 min 9 s at 10c702b, before the rows were reordered.
   * - DR-31
     - A leaf's own row cannot see its wiring: trim.step_mv and switch.ron_max_ohm come from
       operating points on a C-only extraction.
     - low
     - Kept as each block's defining figure on its drawn devices; the README says that the
       whole-macro rows judge the wiring.
     - the whole-macro rows on the extracted tops (README run).
   * - DR-32
     - The model-moving bias fault typed the tail mirror's PMOS 0.8 um wide; drawn, that is no
       legal device, and the fault would be caught by a void run with no figure moved.
     - medium
     - The bias fault types the tail's unit XMD ten times wide, in the schematic and the layout
       script alike (LVS matches, the preamp's gain falls); the trim fault's unit length is read
       by the layout script from the netlist's generator, so both follow one patch. Each fault's
       build redraws only its layout.
     - the faults check (README run): tail_unit_width_slip caught by preamp_gain, the gain (the
       model's GAIN) 1.48 at ss_cold against 10.64; trim_unit_length_slip by trim_step, 20.8 mV.
   * - DR-33
     - Wire loads between blocks sat in the leaves; each drawn leaf's extraction holds only its
       own wiring, so the nets between blocks would be signed unloaded, and hand-wired block decks
       would stay so once the tops are drawn.
     - medium
     - The estimates of wires that leave a leaf moved into both tops' schematics while the tops
       were not drawn; the drawn tops replaced them. hystep runs on the extracted top; preamp,
       trim, biasup and biasloop carry the tops' extracted wiring between the blocks as named
       bench capacitors (benches/include/top_wiring.inc).
     - hystep at ss_hot: 0.247 LSB on the blocks wired by hand, 0.268 on the extracted top, which
       missed the row and led to the 700 fF load capacitors (design notes, 70): 0.217 LSB.
       biasup at ss_hot with two channels' loads: VBD 0.146 mV from its final value at the first
       magnitude vote without the tops' wiring and 0.146 mV with it (one channel 0.056 and
       0.056 mV).
   * - DR-34
     - Crosstalk is read before either latch acts: the dual deck samples B's preamp outputs at
       the start of its edges, and never sees A's latch kicking VBT while B regenerates.
     - medium
     - The crosstalk bench: B's threshold found by B's own decisions (1 uV last step) with A's
       input, code and latch flipping on the same edges, against A held, on the extracted
       two-channel top, in a deck of its own; the dual deck keeps only its two calibrating
       wake-ups.
     - the crosstalk row at four corners (README run); at tt 8 uV where the earlier method read
       0.29 uV.