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
       to 0.014 mV (README run).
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
     - preamp bench's tail_margin_mv at each corner (project row tail_margin): 118 mV or more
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
     - preamp bench at four corners on the extracted preamp (README run: noise 48.1 to 66.0 uV,
       share 10.6 to 12.0 %); the drawn preamp's configuration (SIGNOFF PASS); the latch-noise
       and harness benches hold the latch's labelled nets on its extraction.
   * - DR-15
     - The planted fault on the preamp's schematic capacitor is disarmed once the preamp is
       drawn.
     - medium
     - Circuit faults sit in blocks that stay schematic; the drawn preamp's slip is a layout
       fault planted in the layout script and rebuilt in its build step.
     - the faults check (README run): trim_unit_length_slip (trim DAC, schematic) caught by
       trim_step, tail_mirror_width_slip (bias, schematic; moves the model's gain) by
       preamp_gain, early_ready (logic) by logic_bench, op_via_missing (layout script) by LVS in
       the drawn preamp's configuration.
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
