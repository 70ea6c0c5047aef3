gustwake function bench: wake, calibrate and decide, whole macro with the logic in d_cosim
* The macro with the logic in d_cosim at 20 MHz; the controller (benches/cosim/function_ctrl.v)
* wakes it twice and reads 24 decisions on +-1 and +-10 mV after each wake-up, as a user would on
* rising edges with ready = 1, the second time with the pattern negated.
*   errors     wrong decisions plus checks never made (48 checks)
*   twake_us   release of pd_req to ready (the first calibrated decision)
*   trim_code  the signed code the first search found
* function_wave.txt, in the run folder, feeds scripts/main_report.py.
.include $ROOT/benches/include/fixtures.inc
.include $ROOT/benches/include/harness.inc

VDD vdd 0 {vdd}
VDL vdl 0 {vdd}
VBR vbr 0 {vdd}
* 20 MHz clock, 0.1 ns edges before the kit buffer
VCK clksrc 0 pulse(0 {vdd} 12.5n 0.1n 0.1n 24.9n 50n)

* Bench controller: reset, pd_req, bridge input pattern, checks (benches/cosim/function_ctrl.v)
.model fn_tb d_cosim simulation="$ROOT/build/cosim/function_tb.so"
ALOGIC [dclk ddec] [dpd dcal dt6 dt5 dt4 dt3 dt2 dt1 dt0 drdy dpdreq ddone
+    v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0 e5 e4 e3 e2 e1 e0] fn_tb
* Bridge input: the controller's signed code (10 uV units) through a bench DAC
AVD [v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0] [a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] gw_num
BVD vd 0 V = 1e-5*(-1024*V(a10) + 512*V(a9) + 256*V(a8) + 128*V(a7) + 64*V(a6) + 32*V(a5)
+    + 16*V(a4) + 8*V(a3) + 4*V(a2) + 2*V(a1) + V(a0))
AER [ddone dpdreq e5 e4 e3 e2 e1 e0] [ndone npdreq n5 n4 n3 n2 n1 n0] gw_num
BER nerr 0 V = 32*V(n5) + 16*V(n4) + 8*V(n3) + 4*V(n2) + 2*V(n1) + V(n0)

.control
save clk outp cal pd nrdy ntrim nerr ndone npdreq vd
* run until the pattern has ended, then 20 ns more; the stop time leaves room for a settle count
* of up to 28 cycles at each wake-up
* largest step 0.5 ns: the same figures as at 0.1 ns (doc/design.md, Benches)
stop when v(ndone) > 0.5
tran 0.5n 12.5u
let fn_tend = time[length(time) - 1] + 20n
if v(ndone)[length(time) - 1] > 0.5
  delete all
  stop when time > $&fn_tend
  resume
end
* done must have risen: otherwise the pattern never finished, and every check counts as missing
let fn_done = v(ndone)[length(time) - 1]
let fn_err = v(nerr)[length(time) - 1]
meas tran fn_tpd when v(npdreq)=0.5 fall=1
meas tran fn_trdy when v(nrdy)=0.5 rise=1
let fn_tc = fn_trdy + 10n
meas tran fn_code find v(ntrim) at=$&fn_tc
if fn_done > 0.5
  let errors = fn_err
else
  let errors = 48
end
let twake_us = (fn_trdy - fn_tpd)*1e6
let trim_code = fn_code
echo "errors = $&errors"
echo "twake_us = $&twake_us"
echo "trim_code = $&trim_code"
* Waveforms for the main job's report and the calibration plot (scripts/main_report.py), in
* this run's own folder; never committed.
wrdata function_wave.txt v(clk) v(vd) v(outp) v(nrdy) v(cal) v(ntrim) v(pd)
.endc
.end
