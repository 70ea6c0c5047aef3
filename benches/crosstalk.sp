gustwake crosstalk bench: channel B's threshold with channel A flipping against A held
* The two-channel macro at 20 MHz, PD = CAL = 0, channel B at code +63 (every trim unit on OP_B,
* where VBD reaches it fully) with no hysteresis. The controller (benches/cosim/crosstalk_ctrl.v)
* finds B's threshold by B's own decisions: a coarse search with A held, then five fine searches
* from its result, 1 uV last step, one decision every second cycle: a warm-up with A held (not
* compared), A held, A flipping 0 to 1 on every decision used, A flipping 1 to 0, A held again.
* A flipping: its input 0 and +20 mV on alternate cycles about its threshold near +9 mV, its code
* stepping between 28 and 36 (hyst = 3 about +32), its latch flipping, all on the same edges as
* B's decisions; A held: +20 mV, code 28.
* PD is low from the start and nothing is read before the seventh edge, so both latches are set
* by decisions: no initial condition on a node inside the macro.
*   th_warm_mv                       the warm-up search's result (not compared)
*   th_held_mv, th_held2_mv          B's threshold with A held, before and after A flips
*   th_flip_rise_mv, th_flip_fall_mv B's threshold with A flipping 0 to 1, 1 to 0 on its edges
*   shift_uv  largest |th_flip - th_held| over both flips and both held searches; printed only if
*             A decided as its input on every edge and no search ended at its range's edge
*   floor_uv  |th_held2 - th_held|: what the run resolves
*   step_uv   the fine searches' last step
*   a_errors  A's decisions that were not the sign of its input about its threshold
.include $ROOT/benches/include/fixtures.inc

VDD vdd 0 {vdd}
VDL vdl 0 {vdd}
VBR vbr 0 {vdd}
XIB vdd vbr ibias bench_ibias
XBRA inp_a inn_a vda bench_bridge
XBRB inp_b inn_b vdb bench_bridge
* 20 MHz clock, 0.1 ns edges before the kit buffer
VCK clksrc 0 pulse(0 {vdd} 12.5n 0.1n 0.1n 24.9n 50n)
XCKB clksrc 0 0 vdl vdl clk sky130_fd_sc_hd__buf_2
* settling check: 0 for two cycles a fine step, {vdd} for four
VSL vsl 0 0

* --- Controller and bench DACs -------------------------------------------------------------------
.model xt_adc adc_bridge in_low=0.9 in_high=0.9
.model xt_dac dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model xt_num dac_bridge out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n
.model xt_ctrl d_cosim simulation="$ROOT/build/cosim/crosstalk_ctrl.so"
AIN [clksrc outp_a outp_b vsl] [dclk ddeca ddecb dslow] xt_adc
ACTL [dclk ddeca ddecb dslow]
+    [dn5 dn4 dn3 dn2 dn1 dn0 ae3 ae2 ae1 ae0 dtsa dta5 dta4 dta3 dta2 dta1 dta0 da20
+     v16 v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0] xt_ctrl
* A's code to its pins through kit buffers, as the logic drives them
ATA [dtsa dta5 dta4 dta3 dta2 dta1 dta0] [ltsa lta5 lta4 lta3 lta2 lta1 lta0] xt_dac
* A's input: 0 or +20 mV
ANA [da20] [na20] xt_num
BVDA vda 0 V = 20m*V(na20)
* B's input: the controller's signed microvolts
AVB [v16 v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0]
+    [b16 b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] xt_num
BVDB vdb 0 V = 1e-6*(-65536*V(b16) + 32768*V(b15) + 16384*V(b14) + 8192*V(b13) + 4096*V(b12)
+    + 2048*V(b11) + 1024*V(b10) + 512*V(b9) + 256*V(b8) + 128*V(b7) + 64*V(b6) + 32*V(b5)
+    + 16*V(b4) + 8*V(b3) + 4*V(b2) + 2*V(b1) + V(b0))
* the searches' ends and A's error count as numbers
ANUM [dn5 dn4 dn3 dn2 dn1 dn0 ae3 ae2 ae1 ae0] [nc nw nh nr nf nh2 na3 na2 na1 na0] xt_num
BAE naerr 0 V = 8*V(na3) + 4*V(na2) + 2*V(na1) + V(na0)

* --- Static pins through kit buffers: PD = 0, CAL = 0 on both; B at code +63 (TS_B = 1, TM_B = 63)
VLO lo 0 0
XBPD   lo   0 0 vdl vdl pd    sky130_fd_sc_hd__buf_2
XBCALA lo   0 0 vdl vdl cal_a sky130_fd_sc_hd__buf_2
XBCALB lo   0 0 vdl vdl cal_b sky130_fd_sc_hd__buf_2
XBTSA  ltsa 0 0 vdl vdl ts_a  sky130_fd_sc_hd__buf_2
XBT5A  lta5 0 0 vdl vdl tm5_a sky130_fd_sc_hd__buf_2
XBT4A  lta4 0 0 vdl vdl tm4_a sky130_fd_sc_hd__buf_2
XBT3A  lta3 0 0 vdl vdl tm3_a sky130_fd_sc_hd__buf_2
XBT2A  lta2 0 0 vdl vdl tm2_a sky130_fd_sc_hd__buf_2
XBT1A  lta1 0 0 vdl vdl tm1_a sky130_fd_sc_hd__buf_2
XBT0A  lta0 0 0 vdl vdl tm0_a sky130_fd_sc_hd__buf_2
XBTSB  vdl  0 0 vdl vdl ts_b  sky130_fd_sc_hd__buf_2
XBT5B  vdl  0 0 vdl vdl tm5_b sky130_fd_sc_hd__buf_2
XBT4B  vdl  0 0 vdl vdl tm4_b sky130_fd_sc_hd__buf_2
XBT3B  vdl  0 0 vdl vdl tm3_b sky130_fd_sc_hd__buf_2
XBT2B  vdl  0 0 vdl vdl tm2_b sky130_fd_sc_hd__buf_2
XBT1B  vdl  0 0 vdl vdl tm1_b sky130_fd_sc_hd__buf_2
XBT0B  vdl  0 0 vdl vdl tm0_b sky130_fd_sc_hd__buf_2

* --- The macro and its loads -----------------------------------------------------------------------
XDUT vdd 0 ibias clk pd
+    inp_a inn_a cal_a ts_a tm5_a tm4_a tm3_a tm2_a tm1_a tm0_a outp_a outn_a
+    inp_b inn_b cal_b ts_b tm5_b tm4_b tm3_b tm2_b tm1_b tm0_b outp_b outn_b gustwake_dual
XLPA outp_a 0 0 vdl vdl loadpa sky130_fd_sc_hd__inv_1
XLNA outn_a 0 0 vdl vdl loadna sky130_fd_sc_hd__inv_1
XLPB outp_b 0 0 vdl vdl loadpb sky130_fd_sc_hd__inv_1
XLNB outn_b 0 0 vdl vdl loadnb sky130_fd_sc_hd__inv_1

.control
save vdb nc nw nh nr nf nh2 naerr
* largest step 0.1 ns, as the threshold bench: larger steps move a latch's threshold by microvolts
* run until the last search ends (5.74 us; 9.24 us in the settling check), then 30 ns more
stop when v(nh2) > 0.5
tran 0.1n 10u
let xt_tend = time[length(time) - 1] + 30n
if v(nh2)[length(time) - 1] > 0.5
  delete all
  stop when time > $&xt_tend
  resume
end
meas tran xt_t0 when v(nc)=0.5 rise=1
meas tran xt_tw when v(nw)=0.5 rise=1
meas tran xt_t1 when v(nh)=0.5 rise=1
meas tran xt_t2 when v(nr)=0.5 rise=1
meas tran xt_t3 when v(nf)=0.5 rise=1
meas tran xt_t4 when v(nh2)=0.5 rise=1
let xt_r0 = xt_t0 + 20n
let xt_rw = xt_tw + 20n
let xt_r1 = xt_t1 + 20n
let xt_r2 = xt_t2 + 20n
let xt_r3 = xt_t3 + 20n
let xt_r4 = xt_t4 + 20n
meas tran xt_c find v(vdb) at=$&xt_r0
meas tran xt_w find v(vdb) at=$&xt_rw
meas tran xt_h find v(vdb) at=$&xt_r1
meas tran xt_fr find v(vdb) at=$&xt_r2
meas tran xt_ff find v(vdb) at=$&xt_r3
meas tran xt_h2 find v(vdb) at=$&xt_r4
let a_errors = v(naerr)[length(time) - 1]
let th_warm_mv = xt_w*1e3
let th_held_mv = xt_h*1e3
let th_held2_mv = xt_h2*1e3
let th_flip_rise_mv = xt_fr*1e3
let th_flip_fall_mv = xt_ff*1e3
let floor_uv = abs(xt_h2 - xt_h)*1e6
let step_uv = 1
let xt_s = abs(xt_fr - xt_h)
if abs(xt_fr - xt_h2) > xt_s
  let xt_s = abs(xt_fr - xt_h2)
end
if abs(xt_ff - xt_h) > xt_s
  let xt_s = abs(xt_ff - xt_h)
end
if abs(xt_ff - xt_h2) > xt_s
  let xt_s = abs(xt_ff - xt_h2)
end
* a fine search that ends 255 uV from the coarse result hit its range's edge; the coarse range is
* 1 to 32767 uV
let xt_edge = 0
if xt_c < 300u | xt_c > 32.5m
  let xt_edge = 1
end
if abs(xt_w - xt_c) > 250u | abs(xt_h - xt_c) > 250u | abs(xt_fr - xt_c) > 250u
  let xt_edge = 1
end
if abs(xt_ff - xt_c) > 250u | abs(xt_h2 - xt_c) > 250u
  let xt_edge = 1
end
echo "th_warm_mv = $&th_warm_mv"
echo "th_held_mv = $&th_held_mv"
echo "th_held2_mv = $&th_held2_mv"
echo "th_flip_rise_mv = $&th_flip_rise_mv"
echo "th_flip_fall_mv = $&th_flip_fall_mv"
echo "floor_uv = $&floor_uv"
echo "step_uv = $&step_uv"
echo "a_errors = $&a_errors"
if a_errors = 0 & xt_edge = 0
  let shift_uv = xt_s*1e6
  echo "shift_uv = $&shift_uv"
else
  echo "crosstalk: A missed its pattern or a search reached its range's edge; no shift figure"
end
.endc
.end
