# gustwake: review table

The project's own record of each finding of the design review of the plan (DR-1 to DR-13) and of
the second review of the plan (cases R2-1 and R2-2): what the design does about it, the test or run
that shows it, and its status. Figures are from the schematic (no block is drawn yet) and name the
run that made them; "signoff run" means the run of `signoff run signoff/gustwake.toml` whose table
stands in the README.

| id | finding | what the design does | test or run | status |
|---|---|---|---|---|
| DR-1 | Six bits in all leave the trim LSB a 3.3 % window. | A sign and a 6-bit magnitude, 63 steps a side; LSB = I_u/gm with I_u = 0.48 uA and 100 uA a side in the pair. | trim bench at all four corners (rows trim_range, trim_step). | met on the schematic: LSB 0.25 to 0.33 mV, range 15.5 mV or more, step 0.34 mV or less (signoff run). |
| DR-2 | The search rounds down. | The half unit (two trim units stacked, its own devices) sinks from ON while CAL=1, lowering the threshold by half an LSB (trim bench, signoff run: half_mv = -0.124 mV at tt, -0.118 to -0.154 mV over the corners); the logic's negative branch adds one (R2-1). | calib bench, 8 seeds at 4 corners (row residual_offset); tests/logic/tb_cal_rounding.sv with offsets at k+0.1 and k+0.9 LSB of both signs (make test). | met on the schematic (signoff run); the logic bench around the model is not built (pending: logic-bench). |
| DR-3 | Gain and noise were budgeted at the benign corner. | Noise budgeted at ff_hot: C_L 750 fF a side, not 350 (the kit's channel noise factor is about 1.6, design notes 4); gain >= 6 at ss_cold held with V_RL = 0.5 V at tt. | preamp bench at every corner (rows preamp_noise, preamp_gain, noise_share). | met on the schematic; crossings not run yet (pending: crossings). |
| DR-4 | The clock toggled in power-down. | The PD gate (NAND of CLK and not PD, then one inverter) is the only gate at the CLK pin; bench buffers sit on their own supply; the power-down average starts 1.5 us after pd_req. | power bench at ff_hot with the clock running (row powerdown_current); latch bench (ipd_latch_na). | met on the schematic (signoff run). |
| DR-5 | The bias current kept flowing in power-down. | An nfet_01v8_lvt series switch opens the diode branch; separate devices clamp VBD and VBT; the bench's IBIAS mirror hangs on the measured VDD. | power bench, ipd_ua at ff_hot. | met on the schematic (signoff run). |
| DR-6 | Code -64 wrapped to zero trim. | Sign first, then a 6-bit magnitude: -63..+63, no wrap (rtl/gustwake_cal.sv). | tests/logic/tb_cal_rounding.sv: offsets of +-63.3 and +-80 LSB end at the end codes. | shown by the rounding bench; the logic bench around the model is not built (pending: logic-bench). |
| DR-7 | The input switches barely conducted at ss_cold. | nfet_03v3_nvt (native) switches, W/L = 14/0.5 um, all three alike. | switch bench at every corner: 149 to 267 ohm, worst at ss_hot (`signoff sim signoff/gustwake.toml switch threshold --corner tt,ss_cold,ss_hot,ff_hot`, named in the README; `signoff run` does not run this bench, as no locked row uses it); preamp bench prints noise_src_uv (with the switches and noisy 350 ohm sources) beside noise_uv. | met on the schematic. |
| DR-8 | pd_req was taken unsynchronised. | One 2-flop synchroniser for both edges; reset asserted at once and released on a falling clock edge; pd from one flop on the falling edge. | logic bench with pd_req pulses and the reset test. | not built (pending: logic-bench, reset-test). |
| DR-9 | The trim node's capacitance followed the sign. | Each bit has its own three switches (to OP, ON or VDD); the half unit has a dummy switch to OP. | threshold bench: clocked threshold at t = -1, 0, +1 (step_asym_mv), beside the DC trim bench. | shown on the schematic: asymmetry 0.012 mV at tt, ss_cold and ss_hot, 0.016 mV at ff_hot (the `signoff sim ... switch threshold` run named in the README; not part of `signoff run`). |
| DR-10 | A blanket long-L rule would break the delay budget. | Minimum-L logic in the latch (hvt PMOS for leakage); only the StrongARM tail is long (0.5 um). | delay bench at ss_hot (row decision_delay); power bench at ff_hot. | met on the schematic: delay 1.1 ns at ss_hot. |
| DR-11 | The offset before trim would be reported as a magnitude. | calib prints raw_offset_mv signed; only the residual is a magnitude. | calib bench (row offset_before_trim, sigma). | done. |
| DR-12 | The tail shared its line with the trim units. | Two lines: VBT (wide 20/1 um diode, gm/ID about 20) for the tail, VBD (long-L diode) for the trim units. | preamp bench prints tail_margin_mv at each corner: 118.6 mV at ss_cold, 143 to 176 mV elsewhere (signoff run). | met on the schematic. |
| DR-13 | The calibration bench could swamp CI. | Both searches and the calibration in one transient, one step a cycle (benches/cosim/calib_ctrl.v). | one calib run's time and the CI time (README). | done: see the README's run times. |
| R2-1 | The half unit rounds the wrong way for negative codes. | The negative branch adds one to the final magnitude, limited to 63 (rtl/gustwake_cal.sv). | tests/logic/tb_cal_rounding.sv (make test): 270 offsets, both signs; without the fix 131 of them miss the nearest code and +10.4 LSB ends at -9 (design notes 11). | fixed. |
| R2-2 | ready rises while OUTP still holds the last calibration vote. | ready rises one falling edge after the final code and cal = 0 are driven, in run and override. | function bench: two wake-ups, the second with the input pattern negated, each read on rising edges with ready = 1, the first read included (rows function_typical, function_corners); the planted fault early_ready (the case itself, a patch applied to a copy of the logic) is caught by row function_typical with 1 error at tt (signoff run, check faults; design notes 19); the rounding bench checks that ready follows cal's fall by exactly one falling edge. | fixed. |

The second review's cases were filed against a review document under another name; this table is
the project's review record, so they stand here.
