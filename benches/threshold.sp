gustwake threshold bench: clocked threshold at trim codes -1, 0 and +1
* The macro clocked at 20 MHz in run mode; the controller (benches/cosim/threshold_ctrl.v) sets
* t = -1, 0, +1 and finds the threshold at the pins at each by a binary search (+-2 mV, 10 steps).
* PD is low from the start and the first decision read is the tenth, so nine decisions at a known
* input set the latch's SR stage first: no initial condition on a node inside the macro.
*   th_m1_mv, th_0_mv, th_p1_mv  thresholds at t = -1, 0, +1
*   step_lo_mv, step_hi_mv       th_0 - th_m1 and th_p1 - th_0
*   step_asym_mv                 |step_hi - step_lo| (a sign-dependent load on OP/ON shows here)
.include $ROOT/benches/include/fixtures.inc

VDD vdd 0 {vdd}
VDL vdl 0 {vdd}
VBR vbr 0 {vdd}
XIB vdd vbr ibias bench_ibias
XBR inp inn vd bench_bridge
VCK clksrc 0 pulse(0 {vdd} 12.5n 0.1n 0.1n 24.9n 50n)
XCKB clksrc 0 0 vdl vdl clk sky130_fd_sc_hd__buf_2

.model th_adc adc_bridge in_low=0.9 in_high=0.9
.model th_dac dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model th_num dac_bridge out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n
.model th_ctrl d_cosim simulation="$ROOT/build/cosim/threshold_ctrl.so"
ACKD [clksrc] [dclk] th_adc
ADEC [outp] [ddec] th_adc
ACTL [dclk ddec] [dts dtm0 ddm1 dd0 ddp1 v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0] th_ctrl
ATR [dts dtm0] [lts ltm0] th_dac
AVD [v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0] [a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4
+    a3 a2 a1 a0] th_num
BVD vd 0 V = 1e-6*(-32768*V(a15) + 16384*V(a14) + 8192*V(a13) + 4096*V(a12) + 2048*V(a11)
+    + 1024*V(a10) + 512*V(a9) + 256*V(a8) + 128*V(a7) + 64*V(a6) + 32*V(a5) + 16*V(a4)
+    + 8*V(a3) + 4*V(a2) + 2*V(a1) + V(a0))
ADN [ddm1 dd0 ddp1] [ndm1 nd0 ndp1] th_num

* Controls through kit buffers: PD = CAL = 0, TM5..TM1 = 0; TS and TM0 from the controller
VLO lo 0 0
XBPD  lo 0 0 vdl vdl pd  sky130_fd_sc_hd__buf_2
XBCAL lo 0 0 vdl vdl cal sky130_fd_sc_hd__buf_2
XBTS  lts 0 0 vdl vdl ts  sky130_fd_sc_hd__buf_2
XBT5  lo 0 0 vdl vdl tm5 sky130_fd_sc_hd__buf_2
XBT4  lo 0 0 vdl vdl tm4 sky130_fd_sc_hd__buf_2
XBT3  lo 0 0 vdl vdl tm3 sky130_fd_sc_hd__buf_2
XBT2  lo 0 0 vdl vdl tm2 sky130_fd_sc_hd__buf_2
XBT1  lo 0 0 vdl vdl tm1 sky130_fd_sc_hd__buf_2
XBT0  ltm0 0 0 vdl vdl tm0 sky130_fd_sc_hd__buf_2
XDUT vdd 0 inp inn ibias clk pd cal ts tm5 tm4 tm3 tm2 tm1 tm0 outp outn gustwake
XLP outp 0 0 vdl vdl loadp sky130_fd_sc_hd__inv_1
XLN outn 0 0 vdl vdl loadn sky130_fd_sc_hd__inv_1

.control
save clk outp vd ndm1 nd0 ndp1
* largest step 0.1 ns: larger steps move the thresholds by tens of uV (doc/design.md, Benches)
tran 0.1n 3.1u
meas tran th_t1 when v(ndm1)=0.5 rise=1
meas tran th_t2 when v(nd0)=0.5 rise=1
meas tran th_t3 when v(ndp1)=0.5 rise=1
let th_r1 = th_t1 + 20n
let th_r2 = th_t2 + 20n
let th_r3 = th_t3 + 20n
meas tran th_v1 find v(vd) at=$&th_r1
meas tran th_v2 find v(vd) at=$&th_r2
meas tran th_v3 find v(vd) at=$&th_r3
let th_m1_mv = th_v1*1e3
let th_0_mv = th_v2*1e3
let th_p1_mv = th_v3*1e3
let step_lo_mv = th_0_mv - th_m1_mv
let step_hi_mv = th_p1_mv - th_0_mv
let step_asym_mv = abs(step_hi_mv - step_lo_mv)
echo "th_m1_mv = $&th_m1_mv"
echo "th_0_mv = $&th_0_mv"
echo "th_p1_mv = $&th_p1_mv"
echo "step_lo_mv = $&step_lo_mv"
echo "step_hi_mv = $&step_hi_mv"
echo "step_asym_mv = $&step_asym_mv"
.endc
.end
