# gustwake: the blocks at the crossings

Each block's shortest bench once at the crossings that the specification's ranges allow, outside CI. Run: `signoff sim crossings/gustwake_crossings.toml biasup biasloop switch preamp trim hystep latch --corner ss_cold_hv,ff_hot_lv,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot -j 8 --out build/crossings` on 2026-12-25 20:18 UTC at commit 8f67f18, written by `python3 scripts/crossings.py`. The preamp and latch are extracted, the other blocks schematic.

Crossings: ss_cold_hv (ss, -40 C, 1.98 V, res/cap high); ff_hot_lv (ff, 125 C, 1.62 V, res/cap low); ss_rclow_cold (ss, -40 C, 1.62 V, res/cap low); ss_rclow_hot (ss, 125 C, 1.62 V, res/cap low); ff_rchigh_cold (ff, -40 C, 1.98 V, res/cap high); ff_rchigh_hot (ff, 125 C, 1.98 V, res/cap high). *void*: the run printed no figure.

| block | figure | ss_cold_hv | ff_hot_lv | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot |
|---|---|---|---|---|---|---|---|
| bias | biasup.vbd_err_mv | 0.0082 | 0.0132 | 0.0021 | 0.0113 | 0.0094 | 0.0307 |
| bias | biasup.vbt_err_mv | 0.0243 | 0.0489 | 0.0307 | 0.0699 | 0.0203 | 0.0268 |
| bias | biasup.vbd_settle_us | 0.183 | 0.231 | 0.23 | 0.208 | 0.158 | 0.191 |
| bias | biasup.vbt_settle_us | 0.213 | 0.198 | 0.212 | 0.187 | 0.192 | 0.152 |
| bias | biasup.vbd_kick_mv | 0.44 | 0.652 | 1.1 | 1.14 | 0.386 | 0.42 |
| bias | biasup.tstart_us | 0.653 | 0.414 | 0.468 | 0.464 | 0.577 | 0.613 |
| bias | biasup.vbd_v | 0.862 | 0.761 | 0.861 | 0.841 | 0.793 | 0.762 |
| bias | biasup.vbt_v | 0.674 | 0.545 | 0.672 | 0.575 | 0.643 | 0.546 |
| bias | biasup.ibias_pd_na | 0.00227 | 3.52 | 0.00179 | 1.33 | 0.00028 | 3.81 |
| bias | biasup.ipd_bias_na | 0.174 | 18.4 | 0.0776 | 2.29 | 0.0613 | 19.4 |
| bias | biasup.idd_bias_ua | 35 | 35.5 | 34.5 | 35.9 | 34.5 | 35.9 |
| bias | biasup.vbd_err_dual_mv | 0.0155 | 0.0176 | 0.0064 | 0.0169 | 0.0164 | 0.0411 |
| bias | biasup.vbt_err_dual_mv | 0.0419 | 0.0669 | 0.0498 | 0.089 | 0.0362 | 0.0444 |
| bias | biasup.vbd_settle_dual_us | 0.257 | 0.272 | 0.273 | 0.272 | 0.219 | 0.291 |
| bias | biasup.vbt_settle_dual_us | 0.353 | 0.333 | 0.376 | 0.35 | 0.329 | 0.327 |
| bias | biasup.vbd_kick_dual_mv | 0.448 | 0.657 | 1.11 | 1.14 | 0.393 | 0.43 |
| bias | biasup.tstart_dual_us | 0.653 | 0.415 | 0.484 | 0.464 | 0.578 | 0.614 |
| bias | biasloop.pm_open_deg | 67.9 | 54.9 | 68.7 | 57.6 | 65.2 | 63.6 |
| bias | biasloop.pm_closed_deg | 71.4 | 61.4 | 77.6 | 61.2 | 69.5 | 71.8 |
| bias | biasloop.pm_open_dual_deg | 73.3 | 61.6 | 73.1 | 64.2 | 69.7 | 68.4 |
| bias | biasloop.pm_closed_dual_deg | 71.6 | 62.3 | 78.8 | 62.2 | 69.7 | 72.3 |
| bias | biasloop.pm_min_deg | 67.9 | 54.9 | 68.7 | 57.6 | 65.2 | 63.6 |
| bias | biasloop.fc_open_mhz | 8.39 | 6.23 | 5.8 | 6.19 | 8.72 | 5.79 |
| bias | biasloop.fc_open_dual_mhz | 7.23 | 5.43 | 5.06 | 5.66 | 7.17 | 4.9 |
| bias | biasloop.st_open | 1 | 1 | 1 | 1 | 1 | 1 |
| bias | biasloop.st_closed | 9.46e-09 | 7.35e-08 | 3.76e-09 | 3.06e-08 | 5.47e-09 | 6.39e-08 |
| input switches | switch.ron_inp_ohm | 103 | 139 | 127 | 179 | 77.5 | 128 |
| input switches | switch.ron_inn_ohm | 103 | 139 | 127 | 179 | 77.5 | 128 |
| input switches | switch.ron_short_ohm | 103 | 139 | 127 | 180 | 77.6 | 128 |
| input switches | switch.ron_max_ohm | 103 | 139 | 127 | 180 | 77.6 | 128 |
| input switches | switch.ileak_off_na | 0.00028 | 0.0931 | 8e-05 | 0.0312 | 0.00028 | 0.0935 |
| input switches | switch.idd_cal0_na | 0.0183 | 0.397 | 0.0111 | 0.336 | 0.0213 | 0.421 |
| input switches | switch.idd_cal1_na | 0.0177 | 12.4 | 0.0165 | 0.764 | 0.0137 | 18.9 |
| input switches | switch.bbm_ns | 0.129 | 0.155 | 0.226 | 0.209 | 0.0901 | 0.105 |
| input switches | switch.qrise_inp_fc | -14.5 | 4.12 | -12.6 | -5.34 | -13 | -5.61 |
| input switches | switch.qrise_inn_fc | 14.4 | -4.41 | 12.4 | 5.69 | 12.9 | 5.62 |
| input switches | switch.qfall_inp_fc | 3.64 | -2.89 | 2.45 | -1.09 | 2.67 | -1.56 |
| input switches | switch.qfall_inn_fc | -3.95 | 2.43 | -2.44 | 0.842 | -2.9 | 0.93 |
| preamp | preamp.vcm_out_v | 1.35 | 1.08 | 1.16 | 1.09 | 1.34 | 1.25 |
| preamp | preamp.tail_margin_mv | 114 | 176 | 115 | 150 | 139 | 175 |
| preamp | preamp.gain | 10.9 | 6.96 | 8.11 | 6.71 | 11.2 | 9.31 |
| preamp | preamp.bw_hz | 26759000 | 38833000 | 42373000 | 38552000 | 26912000 | 23839000 |
| preamp | preamp.noise_uv | 36.9 | 66.4 | 45.4 | 67.3 | 36.5 | 52.6 |
| preamp | preamp.noise_src_uv | 40 | 73.4 | 50.8 | 74.7 | 39.2 | 57.8 |
| preamp | preamp.loads_trim_pct | 11.3 | 12.6 | 12.7 | 13 | 10.7 | 11 |
| trim DAC | trim.range_mv | 15.6 | 18.5 | 15.8 | 21 | 13.8 | 18.4 |
| trim DAC | trim.step_mv | 0.252 | 0.297 | 0.255 | 0.338 | 0.221 | 0.295 |
| trim DAC | trim.lsb_mv | 0.248 | 0.293 | 0.251 | 0.333 | 0.219 | 0.291 |
| trim DAC | trim.half_mv | -0.119 | -0.135 | -0.12 | -0.155 | -0.104 | -0.134 |
| trim DAC | trim.shift_m1_mv | -0.247 | -0.292 | -0.249 | -0.332 | -0.218 | -0.291 |
| trim DAC | trim.shift_p1_mv | 0.247 | 0.292 | 0.249 | 0.332 | 0.218 | 0.291 |
| trim DAC | trim.shift_p63_mv | 15.6 | 18.5 | 15.8 | 21 | 13.8 | 18.4 |
| trim DAC | trim.shift_m63_mv | -15.6 | -18.5 | -15.8 | -21 | -13.8 | -18.4 |
| trim DAC | trim.win1_mv | 0.495 | 0.585 | 0.499 | 0.663 | 0.436 | 0.581 |
| trim DAC | trim.win1_min_mv | 0.487 | 0.573 | 0.491 | 0.651 | 0.427 | 0.571 |
| trim DAC | trim.win1_max_mv | 0.504 | 0.593 | 0.509 | 0.676 | 0.442 | 0.589 |
| trim DAC | trim.win2_mv | 0.989 | 1.17 | 0.997 | 1.33 | 0.871 | 1.16 |
| trim DAC | trim.win2_min_mv | 0.983 | 1.16 | 0.992 | 1.32 | 0.864 | 1.15 |
| trim DAC | trim.win2_max_mv | 1.01 | 1.18 | 1.02 | 1.35 | 0.884 | 1.18 |
| trim DAC | trim.win4_mv | 1.98 | 2.34 | 1.99 | 2.65 | 1.74 | 2.32 |
| trim DAC | trim.win4_min_mv | 1.97 | 2.33 | 1.99 | 2.65 | 1.74 | 2.32 |
| trim DAC | trim.win4_max_mv | 2.01 | 2.37 | 2.03 | 2.7 | 1.76 | 2.35 |
| trim DAC | trim.win4_p63_mv | 1.01 | 1.18 | 1.02 | 1.35 | 0.884 | 1.18 |
| trim DAC | trim.win4_m63_mv | 1.01 | 1.18 | 1.02 | 1.35 | 0.883 | 1.18 |
| preamp and trim DAC | hystep.left_lsb | 0.157 | 0.0258 | 0.0188 | 0.0282 | 0.155 | 0.217 |
| preamp and trim DAC | hystep.left_su_lsb | -0.153 | -0.0251 | -0.0154 | -0.0256 | -0.152 | -0.213 |
| preamp and trim DAC | hystep.left_sd_lsb | -0.157 | -0.0258 | -0.0167 | -0.027 | -0.155 | -0.217 |
| preamp and trim DAC | hystep.left_mu_lsb | -0.116 | -0.0182 | -0.00785 | -0.0173 | -0.121 | -0.181 |
| preamp and trim DAC | hystep.left_md_lsb | -0.15 | -0.0248 | -0.0188 | -0.0282 | -0.139 | -0.196 |
| preamp and trim DAC | hystep.step_out_mv | 21.4 | 16.2 | 16.1 | 17.7 | 19.5 | 21.5 |
| latch | latch.vcm_lo_v | 1.18 | 0.82 | 0.82 | 0.82 | 1.18 | 1.18 |
| latch | latch.tlatch_lo_ns | 0.812 | 1.19 | 2.12 | 1.83 | 0.569 | 0.724 |
| latch | latch.vcm_hi_v | 1.51 | 1.15 | 1.15 | 1.15 | 1.51 | 1.51 |
| latch | latch.tlatch_hi_ns | 0.773 | 0.973 | 1.28 | 1.37 | 0.556 | 0.697 |
| latch | latch.tlatch_ns | 0.812 | 1.19 | 2.12 | 1.83 | 0.569 | 0.724 |
| latch | latch.tlatch10_ns | 0.789 | 1.15 | 2.06 | 1.77 | 0.55 | 0.698 |
| latch | latch.idd_latch_ua | 4.9 | 4.1 | 3.76 | 4.1 | 4.74 | 5.34 |
| latch | latch.ipd_latch_na | 4.49 | 9.25 | 4.72 | 8.67 | 3.96 | 9.55 |
| latch | latch.errors_latch | 0 | 0 | 0 | 0 | 0 | 0 |

Rows judged at these crossings, as signoff printed them (signoff says "on the schematic" of a bench in which any block is simulated from its schematic):

- row preamp_noise, met on the schematic: 67.2737 uV (at most 100) at ss_rclow_hot; 6 values from 36.543 to 67.274
- row preamp_noise_stretch, met on the schematic: 67.2737 uV (at most 70) at ss_rclow_hot; 6 values from 36.543 to 67.274
- row preamp_gain, met on the schematic: 6.71167 (at least 6) at ss_rclow_hot; 6 values from 6.7117 to 11.246
- row noise_share, met on the schematic: 13.01 % (at most 30) at ss_rclow_hot; 6 values from 10.73 to 13.01
- row trim_range, met on the schematic: 13.7661 mV (at least 12) at ff_rchigh_cold; 6 values from 13.766 to 20.983
- row trim_step, met on the schematic: 0.338226 mV (at most 0.4) at ss_rclow_hot; 6 values from 0.22126 to 0.33823
- row switch_ron, met on the schematic: 179.597 ohm (at most 350) at ss_rclow_hot; 6 values from 77.636 to 179.6
- row tail_margin, met on the schematic: 113.707 mV (at least 0) at ss_cold_hv; 6 values from 113.71 to 175.62
- row latch_errors, met on the schematic: 0 (at most 0) at ss_cold_hv; 6 values from 0 to 0
- row vbd_settle, met on the schematic: 0.0307 mV (at most 0.5) at ff_rchigh_hot; 6 values from 0.0021 to 0.0307
- row preamp_gain_all, met on the schematic: 6.71167 (at least 6) at ss_rclow_hot; 6 values from 6.7117 to 11.246
- row hyst_settle, met on the schematic: 0.216696 LSB (at most 0.25) at ff_rchigh_hot; 6 values from 0.018843 to 0.2167
- row vbd_settle_dual, met on the schematic: 0.0411 mV (at most 0.5) at ff_rchigh_hot; 6 values from 0.0064 to 0.0411
- row bias_loop_margin, met on the schematic: 54.923 deg (at least 45) at ff_hot_lv; 6 values from 54.923 to 68.727

Void runs and missed rows: none.
