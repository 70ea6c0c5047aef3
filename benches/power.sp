gustwake power bench: supply current deciding at 20 MHz, then in power-down with the clock running
* The macro with the logic in d_cosim (benches/cosim/function_ctrl.v), then pd_req with the clock
* running. VDD feeds the macro and the bench's IBIAS mirror output only.
*   idd_ua  average I(VDD) over 20 cycles of decisions from the 3rd after the first ready
*   ipd_ua  average I(VDD) over 20 cycles in power-down, from 1.5 us after pd_req
.include $ROOT/benches/include/fixtures.inc
.include $ROOT/benches/include/harness.inc

VDD vdd 0 {vdd}
VDL vdl 0 {vdd}
VBR vbr 0 {vdd}
VCK clksrc 0 pulse(0 {vdd} 12.5n 0.1n 0.1n 24.9n 50n)

.model fn_tb d_cosim simulation="$ROOT/build/cosim/function_tb.so"
ALOGIC [dclk ddec] [dpd dcal dt6 dt5 dt4 dt3 dt2 dt1 dt0 drdy dpdreq ddone
+    v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0 e5 e4 e3 e2 e1 e0] fn_tb
AVD [v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0] [a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] gw_num
BVD vd 0 V = 1e-5*(-1024*V(a10) + 512*V(a9) + 256*V(a8) + 128*V(a7) + 64*V(a6) + 32*V(a5)
+    + 16*V(a4) + 8*V(a3) + 4*V(a2) + 2*V(a1) + V(a0))
AER [ddone] [ndone] gw_num

.control
save clk outp pd nrdy ndone i(VDD)
* run until the pattern has ended, then 2.6 us of power-down; the stop time leaves room for a
* settle count of up to 28 cycles at each wake-up
* largest step 0.5 ns: the same figures as at 0.1 ns (doc/design.md, Benches)
stop when v(ndone) > 0.5
tran 0.5n 15.5u
let pw_tend = time[length(time) - 1] + 2.6u
if v(ndone)[length(time) - 1] > 0.5
  delete all
  stop when time > $&pw_tend
  resume
end
meas tran pw_trdy when v(nrdy)=0.5 rise=1
meas tran pw_tdone when v(ndone)=0.5 rise=1
let pw_r0 = pw_trdy + 150n
let pw_r1 = pw_r0 + 1u
let pw_p0 = pw_tdone + 1.5u
let pw_p1 = pw_p0 + 1u
meas tran pw_irun avg i(VDD) from=$&pw_r0 to=$&pw_r1
meas tran pw_ipd avg i(VDD) from=$&pw_p0 to=$&pw_p1
let idd_ua = -pw_irun*1e6
let ipd_ua = -pw_ipd*1e6
echo "idd_ua = $&idd_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
