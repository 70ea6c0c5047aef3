gustwake dual_power bench: two-channel supply current deciding at 20 MHz, then in power-down with the clock running
* The two-channel macro with its logic in d_cosim (benches/cosim/dual_tb.v, one wake-up: its 24
* decisions of each channel), then pd_req with the clock running. VDD feeds the macro and the
* bench's IBIAS mirror output only.
*   idd_ua  average I(VDD) over 20 cycles of decisions from the 3rd after the first ready
*   ipd_ua  average I(VDD) over 20 cycles in power-down, from 1.5 us after pd_req
.include $ROOT/spice/gustwake_dual.spice
.include $ROOT/benches/include/fixtures.inc
.include $ROOT/benches/include/harness_dual.inc

VDD vdd 0 {vdd}
VDL vdl 0 {vdd}
VBR vbr 0 {vdd}
VCK clksrc 0 pulse(0 {vdd} 12.5n 0.1n 0.1n 24.9n 50n)
* one wake-up (one_wake = 1)
VOW vow 0 {vdd}

.model du_tb d_cosim simulation="$ROOT/build/cosim/dual_tb.so"
AOW [vow] [dow] gw_adc
ALOGIC [dclk ddeca ddecb dow] [dpd dcal dta6 dta5 dta4 dta3 dta2 dta1 dta0
+    dtb6 dtb5 dtb4 dtb3 dtb2 dtb1 dtb0 drdy dpdreq ddone m1 m0 e8 e7 e6 e5 e4 e3 e2 e1 e0
+    va11 va10 va9 va8 va7 va6 va5 va4 va3 va2 va1 va0
+    vb11 vb10 vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0] du_tb
AVDA [va11 va10 va9 va8 va7 va6 va5 va4 va3 va2 va1 va0]
+    [aa11 aa10 aa9 aa8 aa7 aa6 aa5 aa4 aa3 aa2 aa1 aa0] gw_num
BVDA vda 0 V = 1e-5*(-2048*V(aa11) + 1024*V(aa10) + 512*V(aa9) + 256*V(aa8) + 128*V(aa7) + 64*V(aa6) + 32*V(aa5)
+    + 16*V(aa4) + 8*V(aa3) + 4*V(aa2) + 2*V(aa1) + V(aa0))
AVDB [vb11 vb10 vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0]
+    [ab11 ab10 ab9 ab8 ab7 ab6 ab5 ab4 ab3 ab2 ab1 ab0] gw_num
BVDB vdb 0 V = 1e-5*(-2048*V(ab11) + 1024*V(ab10) + 512*V(ab9) + 256*V(ab8) + 128*V(ab7) + 64*V(ab6) + 32*V(ab5)
+    + 16*V(ab4) + 8*V(ab3) + 4*V(ab2) + 2*V(ab1) + V(ab0))
AER [ddone] [ndone] gw_num

.control
save clk outp_a outp_b pd nrdy ndone i(VDD)
* run until the wake-up's checks have ended, then 2.6 us of power-down; the stop time leaves room
* for a settle count of up to 28 cycles
stop when v(ndone) > 0.5
tran 0.5n 9u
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
