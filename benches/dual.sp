gustwake dual bench: both channels wake, calibrate and decide, two-channel macro with the logic in d_cosim
* The two-channel macro with its logic in d_cosim at 20 MHz; the controller
* (benches/cosim/dual_ctrl.v) wakes it twice and after each wake-up reads 24 decisions of each
* channel, the second time with both patterns negated: channel A at hyst = 3 on +-0.5 mV inside
* its window and +-2.5 and +-10 mV outside it, channel B at hyst = 0 on +-1 and +-10 mV.
* Crosstalk between the channels is the crosstalk bench's.
*   errors        wrong decisions of both channels plus checks never made (96 checks)
*   twake_us      release of pd_req to ready, the first calibrated decision of both channels
*   trim_code_a   the signed code the first search found, channel A (as cal falls)
*   trim_code_b   the same, channel B
.include $ROOT/benches/include/fixtures.inc
.include $ROOT/benches/include/harness_dual.inc

VDD vdd 0 {vdd}
VDL vdl 0 {vdd}
VBR vbr 0 {vdd}
* 20 MHz clock, 0.1 ns edges before the kit buffer
VCK clksrc 0 pulse(0 {vdd} 12.5n 0.1n 0.1n 24.9n 50n)
* both wake-ups (one_wake = 0)
VOW vow 0 0

* the controller's done, pd_req and error count as numbers
AER [ddone dpdreq e6 e5 e4 e3 e2 e1 e0] [ndone npdreq n6 n5 n4 n3 n2 n1 n0] gw_num
BER nerr 0 V = 64*V(n6) + 32*V(n5) + 16*V(n4) + 8*V(n3) + 4*V(n2) + 2*V(n1) + V(n0)

.control
save nrdy ncal ntrima ntrimb nerr ndone npdreq
* run until the controller is done, then 20 ns more; the stop time leaves room for a settle count
* of up to 28 cycles at each wake-up
* largest step 0.5 ns: at tt the same errors, wake-up and codes as at 0.1 ns
stop when v(ndone) > 0.5
tran 0.5n 14u
let du_tend = time[length(time) - 1] + 20n
if v(ndone)[length(time) - 1] > 0.5
  delete all
  stop when time > $&du_tend
  resume
end
* done must have risen: otherwise the run never finished, and every check counts as missing
let du_done = v(ndone)[length(time) - 1]
let du_err = v(nerr)[length(time) - 1]
meas tran du_tpd when v(npdreq)=0.5 fall=1
meas tran du_trdy when v(nrdy)=0.5 rise=1
meas tran du_tcal when v(ncal)=0.5 fall=1
let du_tc = du_tcal + 10n
meas tran du_code_a find v(ntrima) at=$&du_tc
meas tran du_code_b find v(ntrimb) at=$&du_tc
if du_done > 0.5
  let errors = du_err
else
  let errors = 96
end
let twake_us = (du_trdy - du_tpd)*1e6
let trim_code_a = du_code_a
let trim_code_b = du_code_b
echo "errors = $&errors"
echo "twake_us = $&twake_us"
echo "trim_code_a = $&trim_code_a"
echo "trim_code_b = $&trim_code_b"
.endc
.end
