gustwake dual_power bench: two-channel supply current deciding at 20 MHz, then in power-down with the clock running
* The two-channel macro with its logic in d_cosim (benches/cosim/dual_tb.v, one wake-up: its 24
* decisions of each channel), then pd_req with the clock running. VDD feeds the macro and the
* bench's IBIAS mirror output only.
*   idd_ua  average I(VDD) over 20 cycles of decisions from the 3rd after the first ready
*   ipd_ua  average I(VDD) over 20 cycles in power-down, from 1.5 us after pd_req
.include $ROOT/benches/include/fixtures.inc
.include $ROOT/benches/include/harness_dual.inc

VDD vdd 0 {vdd}
VDL vdl 0 {vdd}
VBR vbr 0 {vdd}
VCK clksrc 0 pulse(0 {vdd} 12.5n 0.1n 0.1n 24.9n 50n)
* one wake-up (one_wake = 1)
VOW vow 0 {vdd}

* the controller's done as a number
AER [ddone] [ndone] gw_num

.control
save nrdy ndone i(VDD)
* run until the wake-up's checks have ended, then 2.6 us of power-down; the stop time leaves room
* for a settle count of up to 28 cycles
* largest step 0.5 ns, as the power bench (design description, Benches)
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
