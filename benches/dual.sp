gustwake dual bench: both channels wake, calibrate and decide, two-channel macro with the logic in d_cosim
* The two-channel macro with its logic in d_cosim at 20 MHz; the controller
* (benches/cosim/dual_ctrl.v) wakes it three times. After each of the first two it reads 24
* decisions of each channel, the second time with both patterns negated: channel A at hyst = 3 on
* +-0.5 mV inside its window and +-2.5 and +-10 mV outside it, channel B at hyst = 0 on +-1 and
* +-10 mV. The third wake-up takes the override, A at code +32 and B at +63, for 100 cycles: 60
* while the bias settles, then 40 of crosstalk and B's gain, both channels still checked.
*   errors        wrong decisions of both channels plus checks never made (296 checks)
*   twake_us      release of pd_req to ready, the first calibrated decision of both channels
*   trim_code_a   the signed code the first search found, channel A (as cal falls)
*   trim_code_b   the same, channel B
*   gain_b        B's preamp gain at code +63: d at B = -1 mV less d at B = -3 mV, over 2 mV (mean
*                 of 14 and 7 edges), where d = V(OP_B) - V(ON_B) at the start of each rising
*                 clock edge (12.5 ns + k 50 ns, before either latch acts)
*   crosstalk_uv  B's input-referred disturbance from channel A: the largest |d - d_held| / gain_b
*                 over the 7 edges with A switching (its input 0 and +20 mV on alternate cycles
*                 about its threshold near +9 mV, its code stepping between 28 and 36, its latch
*                 flipping), d_held the mean of the 14 edges with A held at +20 mV, 7 before and
*                 7 after; B at -1 mV and code +63 in all
*   crosstalk_floor_uv  the same largest |d - d_held| / gain_b over the 14 held edges: the
*                 figure's resolution in this run
.include $ROOT/benches/include/fixtures.inc
.include $ROOT/benches/include/harness_dual.inc

VDD vdd 0 {vdd}
VDL vdl 0 {vdd}
VBR vbr 0 {vdd}
* 20 MHz clock, 0.1 ns edges before the kit buffer
VCK clksrc 0 pulse(0 {vdd} 12.5n 0.1n 0.1n 24.9n 50n)
* all three wake-ups (one_wake = 0)
VOW vow 0 0

* the controller's done, pd_req, mark and error count as numbers
AER [ddone dpdreq m1 m0 e8 e7 e6 e5 e4 e3 e2 e1 e0] [ndone npdreq nm1 nm0 n8 n7 n6 n5 n4 n3 n2 n1 n0] gw_num
BER nerr 0 V = 256*V(n8) + 128*V(n7) + 64*V(n6) + 32*V(n5) + 16*V(n4) + 8*V(n3) + 4*V(n2) + 2*V(n1) + V(n0)
BXM nxm 0 V = 2*V(nm1) + V(nm0)

.control
save nrdy ncal ntrima ntrimb nerr ndone npdreq nxm xdut.op_b xdut.on_b
* run until the controller is done, then 20 ns more; the stop time leaves room for a settle count
* of up to 28 cycles at each wake-up
* largest step 0.5 ns: at tt the same errors, wake-up, codes and gain as at 0.1 ns, and a crosstalk
* of 0.170 against 0.165 uV
stop when v(ndone) > 0.5
tran 0.5n 19u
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
  let errors = 296
end
let twake_us = (du_trdy - du_tpd)*1e6
let trim_code_a = du_code_a
let trim_code_b = du_code_b
echo "errors = $&errors"
echo "twake_us = $&twake_us"
echo "trim_code_a = $&trim_code_a"
echo "trim_code_b = $&trim_code_b"

* --- Crosstalk and gain of B: d at every rising edge of the clock source (12.5 ns + k 50 ns),
* tagged by the controller's mark half a period before (0 none, 1 A held, 2 A switching, 3 B at
* -3 mV), on a uniform grid at the largest step
linearize v(xdut.op_b) v(xdut.on_b) v(nxm)
let du_dt = time[1] - time[0]
let du_ne = floor((time[length(time) - 1] - 12.5n) / 50n) + 1
let du_di = floor(10n / du_dt + 0.5)
let du_d = vector(du_ne)*0
let du_mk = vector(du_ne)*0
let du_cnt = vector(4)*0
let du_sum = vector(4)*0
let k = 0
while k < du_ne
  let du_i = floor((12.5n + k*50n - time[0]) / du_dt + 0.5)
  let du_d[k] = v(xdut.op_b)[du_i] - v(xdut.on_b)[du_i]
  let du_m = floor(v(nxm)[du_i - du_di] + 0.5)
  let du_mk[k] = du_m
  if du_m > 0
    let du_cnt[du_m] = du_cnt[du_m] + 1
    let du_sum[du_m] = du_sum[du_m] + du_d[k]
  end
  let k = k + 1
end
if du_cnt[1] = 14 & du_cnt[2] = 7 & du_cnt[3] = 7
  let du_dh = du_sum[1] / du_cnt[1]
  let gain_b = (du_dh - du_sum[3] / du_cnt[3]) / 2m
  let du_xs = 0
  let du_xh = 0
  let k = 0
  while k < du_ne
    let du_x = abs(du_d[k] - du_dh)
    if du_mk[k] = 1 & du_x > du_xh
      let du_xh = du_x
    end
    if du_mk[k] = 2 & du_x > du_xs
      let du_xs = du_x
    end
    let k = k + 1
  end
  let crosstalk_uv = du_xs / gain_b * 1e6
  let crosstalk_floor_uv = du_xh / gain_b * 1e6
  echo "gain_b = $&gain_b"
  echo "crosstalk_uv = $&crosstalk_uv"
  echo "crosstalk_floor_uv = $&crosstalk_floor_uv"
else
  echo "crosstalk: the marked edges are not 14 held, 7 switching and 7 at -3 mV; no figure"
end
.endc
.end
