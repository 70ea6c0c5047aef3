# gustwake: the blocks at the crossings

Each block's shortest bench once at the crossings that the specification's ranges allow, outside CI (**schematic**, every block). Run: `signoff sim crossings/gustwake_crossings.toml biasup switch preamp trim latch --corner ss_cold_hv,ff_hot_lv,ss_rclow_cold,ss_rclow_hot,ff_rchigh_cold,ff_rchigh_hot -j 2 --out build/crossings` on 2026-12-25 04:13 UTC, written by `python3 scripts/crossings.py`; its runs are in build/crossings.

Crossings: ss_cold_hv (ss, -40 C, 1.98 V, res/cap high); ff_hot_lv (ff, 125 C, 1.62 V, res/cap low); ss_rclow_cold (ss, -40 C, 1.62 V, res/cap low); ss_rclow_hot (ss, 125 C, 1.62 V, res/cap low); ff_rchigh_cold (ff, -40 C, 1.98 V, res/cap high); ff_rchigh_hot (ff, 125 C, 1.98 V, res/cap high). A figure marked **miss** fails its limit there; *void* means the run printed no figure.

| block | figure | limit | ss_cold_hv | ff_hot_lv | ss_rclow_cold | ss_rclow_hot | ff_rchigh_cold | ff_rchigh_hot |
|---|---|---|---|---|---|---|---|---|
| bias | biasup.vbd_err_mv | <= 0.5 (VBD at the first magnitude vote) | 0.0467 | 0.0685 | 0.0034 | 0.151 | 0.0317 | 0.101 |
| bias | biasup.vbd_settle_us |  | 0.681 | 0.838 | 0.509 | 0.972 | 0.585 | 0.746 |
| bias | biasup.vbt_settle_us |  | 0.594 | 0.669 | 0.471 | 0.768 | 0.525 | 0.662 |
| bias | biasup.vbd_kick_mv |  | 0.511 | 0.712 | 0.918 | 1.24 | 0.393 | 0.484 |
| bias | biasup.tstart_us |  | 0.889 | 0.68 | 0.714 | 0.749 | 0.8 | 0.883 |
| bias | biasup.vbd_v |  | 0.862 | 0.76 | 0.851 | 0.84 | 0.793 | 0.761 |
| bias | biasup.vbt_v |  | 0.674 | 0.544 | 0.669 | 0.575 | 0.643 | 0.546 |
| bias | biasup.ibias_pd_na |  | 0.00211 | 0.672 | 0.00154 | 0.251 | 0.00195 | 0.723 |
| bias | biasup.ipd_bias_na |  | 0.0975 | 15.5 | 0.071 | 1.21 | 0.0921 | 16.3 |
| bias | biasup.idd_bias_ua |  | 30.1 | 30.2 | 27.6 | 29.9 | 30.3 | 30.5 |
| input switches | switch.ron_inp_ohm |  | 103 | 139 | 127 | 179 | 77.5 | 128 |
| input switches | switch.ron_inn_ohm |  | 103 | 139 | 127 | 179 | 77.5 | 128 |
| input switches | switch.ron_short_ohm |  | 103 | 139 | 127 | 180 | 77.6 | 128 |
| input switches | switch.ron_max_ohm | <= 350 (one bridge arm) | 103 | 139 | 127 | 180 | 77.6 | 128 |
| input switches | switch.ileak_off_na |  | 0.00028 | 0.0931 | 8e-05 | 0.0312 | 0.00028 | 0.0935 |
| input switches | switch.idd_cal0_na |  | 0.0183 | 0.397 | 0.0111 | 0.336 | 0.0213 | 0.421 |
| input switches | switch.idd_cal1_na |  | 0.0177 | 12.4 | 0.0165 | 0.764 | 0.0137 | 18.9 |
| input switches | switch.bbm_ns | >= 0 (break before make on CAL rising) | 0.129 | 0.155 | 0.226 | 0.209 | 0.0901 | 0.105 |
| input switches | switch.qrise_inp_fc |  | -14.5 | 4.12 | -12.6 | -5.34 | -13 | -5.61 |
| input switches | switch.qrise_inn_fc |  | 14.4 | -4.41 | 12.4 | 5.69 | 12.9 | 5.62 |
| input switches | switch.qfall_inp_fc |  | 3.64 | -2.89 | 2.45 | -1.09 | 2.67 | -1.56 |
| input switches | switch.qfall_inn_fc |  | -3.95 | 2.43 | -2.44 | 0.842 | -2.9 | 0.93 |
| preamp | preamp.vcm_out_v |  | *void* | 1.09 | 1.19 | 1.1 | 1.34 | 1.26 |
| preamp | preamp.tail_margin_mv | >= 0 (tail saturated) | *void* | 176 | 119 | 151 | 139 | 175 |
| preamp | preamp.gain | >= 6 (preamp_gain) | *void* | 6.92 | 7.69 | 6.69 | 11.2 | 9.25 |
| preamp | preamp.bw_hz |  | *void* | 44421000 | 48153000 | 43979000 | 29966000 | 26517000 |
| preamp | preamp.noise_uv | <= 100 (preamp_noise) | *void* | 70.6 | 48.9 | 71.3 | 38.1 | 55.2 |
| preamp | preamp.noise_src_uv |  | *void* | 78.1 | 54.6 | 79.3 | 41 | 60.7 |
| preamp | preamp.loads_trim_pct | <= 30 (noise_share) | *void* | 12.1 | 12.4 | 12.4 | 10.3 | 10.5 |
| trim DAC | trim.range_mv | >= 12 (trim_range) | 15.6 | 18.4 | 15.5 | 21 | 13.8 | 18.3 |
| trim DAC | trim.step_mv | <= 0.4 (trim_step) | 0.252 | 0.296 | 0.25 | 0.338 | 0.221 | 0.294 |
| trim DAC | trim.lsb_mv |  | 0.248 | 0.292 | 0.246 | 0.333 | 0.218 | 0.291 |
| trim DAC | trim.half_mv |  | -0.119 | -0.135 | -0.118 | -0.155 | -0.104 | -0.134 |
| trim DAC | trim.shift_m1_mv |  | -0.247 | -0.292 | -0.245 | -0.331 | -0.218 | -0.29 |
| trim DAC | trim.shift_p1_mv |  | 0.247 | 0.292 | 0.245 | 0.331 | 0.218 | 0.29 |
| trim DAC | trim.shift_p63_mv |  | 15.6 | 18.4 | 15.5 | 21 | 13.8 | 18.3 |
| trim DAC | trim.shift_m63_mv |  | -15.6 | -18.4 | -15.5 | -21 | -13.8 | -18.3 |
| latch | latch.vcm_lo_v |  | 1.18 | 0.82 | 0.82 | 0.82 | 1.18 | 1.18 |
| latch | latch.tlatch_lo_ns |  | 0.579 | 0.867 | 1.51 | 1.35 | 0.4 | 0.522 |
| latch | latch.vcm_hi_v |  | 1.51 | 1.15 | 1.15 | 1.15 | 1.51 | 1.51 |
| latch | latch.tlatch_hi_ns |  | 0.545 | 0.698 | 0.891 | 0.99 | 0.39 | 0.501 |
| latch | latch.tlatch_ns | <= 5 (the drawn latch's row) | 0.579 | 0.867 | 1.51 | 1.35 | 0.4 | 0.522 |
| latch | latch.tlatch10_ns |  | 0.562 | 0.832 | 1.46 | 1.3 | 0.387 | 0.503 |
| latch | latch.idd_latch_ua |  | 3.79 | 3.17 | 2.86 | 3.19 | 3.62 | 4.18 |
| latch | latch.ipd_latch_na |  | 4.31 | 8.63 | 4.63 | 8.12 | 3.68 | 8.93 |
| latch | latch.errors_latch | <= 0 (latch decisions) | 0 | 0 | 0 | 0 | 0 | 0 |

Misses and void runs: preamp at ss_cold_hv: void.

Why each void run printed no figure, as signoff reported it:

- preamp at ss_cold_hv: the post of bench preamp exited with 1: noise_share: /work/main/build/crossings/spec/preamp/ss_cold_hv/noise_contrib.txt: m under xtrim: a noise part is not a number; see build/crossings/spec/preamp/ss_cold_hv/post.log
