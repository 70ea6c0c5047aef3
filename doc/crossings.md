# gustwake: the blocks at the crossings

Each block's shortest bench once at the crossings that the specification's ranges allow, outside CI. Run: `signoff sim crossings/gustwake_crossings.toml biasup switch preamp trim latch --corner ss_cold_hv,ff_hot_lv,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot -j 2 --out build/crossings` on 2026-12-25 09:49 UTC at commit 1ea3a5a, written by `python3 scripts/crossings.py`. The preamp and latch are extracted, the other blocks schematic.

Crossings: ss_cold_hv (ss, -40 C, 1.98 V, res/cap high); ff_hot_lv (ff, 125 C, 1.62 V, res/cap low); ss_rclow_cold (ss, -40 C, 1.62 V, res/cap low); ss_rclow_hot (ss, 125 C, 1.62 V, res/cap low); ff_rchigh_cold (ff, -40 C, 1.98 V, res/cap high); ff_rchigh_hot (ff, 125 C, 1.98 V, res/cap high). *void*: the run printed no figure.

| block | figure | ss_cold_hv | ff_hot_lv | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot |
|---|---|---|---|---|---|---|---|
| bias | biasup.vbd_err_mv | 0.0466 | 0.0685 | 0.0032 | 0.152 | 0.0316 | 0.1 |
| bias | biasup.vbd_settle_us | 0.681 | 0.838 | 0.509 | 0.972 | 0.585 | 0.745 |
| bias | biasup.vbt_settle_us | 0.595 | 0.676 | 0.476 | 0.776 | 0.527 | 0.676 |
| bias | biasup.vbd_kick_mv | 0.516 | 0.732 | 0.96 | 1.26 | 0.397 | 0.482 |
| bias | biasup.tstart_us | 0.889 | 0.68 | 0.714 | 0.749 | 0.8 | 0.882 |
| bias | biasup.vbd_v | 0.862 | 0.76 | 0.851 | 0.84 | 0.793 | 0.761 |
| bias | biasup.vbt_v | 0.674 | 0.544 | 0.669 | 0.575 | 0.643 | 0.546 |
| bias | biasup.ibias_pd_na | 0.00353 | 0.676 | 0.000956 | 0.25 | 0.00141 | 0.722 |
| bias | biasup.ipd_bias_na | 0.12 | 15.5 | 0.0615 | 1.2 | 0.0882 | 16.3 |
| bias | biasup.idd_bias_ua | 30.1 | 30.2 | 27.6 | 29.9 | 30.3 | 30.5 |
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
| preamp | preamp.vcm_out_v | 1.35 | 1.09 | 1.19 | 1.1 | 1.34 | 1.26 |
| preamp | preamp.tail_margin_mv | 114 | 176 | 119 | 151 | 139 | 175 |
| preamp | preamp.gain | 10.9 | 6.92 | 7.69 | 6.69 | 11.2 | 9.25 |
| preamp | preamp.bw_hz | 26759000 | 38842000 | 42310000 | 38553000 | 26911000 | 23852000 |
| preamp | preamp.noise_uv | 36.8 | 66.4 | 46.1 | 67.1 | 36.5 | 52.6 |
| preamp | preamp.noise_src_uv | 39.9 | 73.4 | 51.5 | 74.5 | 39.2 | 57.8 |
| preamp | preamp.loads_trim_pct | 10.7 | 12.1 | 12.3 | 12.4 | 10.2 | 10.6 |
| trim DAC | trim.range_mv | 15.6 | 18.4 | 15.5 | 21 | 13.8 | 18.3 |
| trim DAC | trim.step_mv | 0.252 | 0.296 | 0.25 | 0.338 | 0.221 | 0.294 |
| trim DAC | trim.lsb_mv | 0.248 | 0.292 | 0.246 | 0.333 | 0.218 | 0.291 |
| trim DAC | trim.half_mv | -0.119 | -0.135 | -0.118 | -0.155 | -0.104 | -0.134 |
| trim DAC | trim.shift_m1_mv | -0.247 | -0.292 | -0.245 | -0.331 | -0.218 | -0.29 |
| trim DAC | trim.shift_p1_mv | 0.247 | 0.292 | 0.245 | 0.331 | 0.218 | 0.29 |
| trim DAC | trim.shift_p63_mv | 15.6 | 18.4 | 15.5 | 21 | 13.8 | 18.3 |
| trim DAC | trim.shift_m63_mv | -15.6 | -18.4 | -15.5 | -21 | -13.8 | -18.3 |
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

- row preamp_noise, met on the schematic: 67.1235 uV (at most 100) at ss_rclow_hot; 6 values from 36.457 to 67.124
- row preamp_noise_stretch, met on the schematic: 67.1235 uV (at most 70) at ss_rclow_hot; 6 values from 36.457 to 67.124
- row preamp_gain, met on the schematic: 6.68609 (at least 6) at ss_rclow_hot; 6 values from 6.6861 to 11.233
- row noise_share, met on the schematic: 12.36 % (at most 30) at ss_rclow_hot; 6 values from 10.24 to 12.36
- row trim_range, met on the schematic: 13.7604 mV (at least 12) at ff_rchigh_cold; 6 values from 13.76 to 20.962
- row trim_step, met on the schematic: 0.337881 mV (at most 0.4) at ss_rclow_hot; 6 values from 0.22118 to 0.33788
- row switch_ron, met on the schematic: 179.597 ohm (at most 350) at ss_rclow_hot; 6 values from 77.636 to 179.6
- row tail_margin, met on the schematic: 113.662 mV (at least 0) at ss_cold_hv; 6 values from 113.66 to 176.31
- row latch_errors, met on the schematic: 0 (at most 0) at ss_cold_hv; 6 values from 0 to 0
- row vbd_settle, met on the schematic: 0.1516 mV (at most 0.5) at ss_rclow_hot; 6 values from 0.0032 to 0.1516

Void runs and missed rows: none.
