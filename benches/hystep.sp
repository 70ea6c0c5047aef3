gustwake hystep bench: the hysteresis step left at the next decision, on the whole macro
* The largest hysteresis step (hyst = 3: the code moves 8 LSB, from t_run - 4 to t_run + 4 or back)
* switched on a falling clock edge, as the logic does after each decision; the part of it left on
* V(OP) - V(ON) at the next rising edge, against the step's settled size. The macro as drawn
* (the top's extraction: its switches, wiring and all five blocks), clock running, inputs from the
* bridge at 0 V, CAL = 0, PD = 0 from the operating point on (the bias starts settled), logic lines
* through kit buffers on their own supply; the latch decides on every edge before the first
* transition, which sets it. Each code is held for 10 cycles, so its settled value is read at the 10th
* rising edge. Transitions (falling edge):
*   0.49 us  -4 -> +4 (the sign flips: TS)    0.99 us  +4 -> -4
*   1.99 us  26 -> 34 (TM5 on, TM4, TM3 off)  2.49 us  34 -> 26
* (1.49 us: -4 -> 26 only sets up the second pair.)
* Figures (step in LSB: 8 LSB is the step; a transition's "left" is
*   8 * (V at the first rising edge - V settled at the new code) / (V settled new - V settled old)):
*   left_lsb         the largest |left| of the four transitions
*   left_su_lsb, left_sd_lsb, left_mu_lsb, left_md_lsb   each transition's left, signed
*   step_out_mv      the smallest |V settled new - V settled old| of the four, at OP - ON
.include $ROOT/benches/include/fixtures.inc

VDD vdd 0 {vdd}
VBREF vbref 0 {vdd}
VLOG vlog 0 {vdd}
XIB vdd vbref ibm bench_ibias
VIB ibm ibias 0
VD vd 0 0
XBR inp inn vd bench_bridge

* 20 MHz clock (rising edges at 12.5 + 50k ns, falling at 37.5 + 50k ns) and the code, through
* kit buffers; each code change 0.2 ns long at a falling edge
VCKI cki 0 PULSE(0 {vdd} 12.5n 0.1n 0.1n 24.9n 50n)
VTSI tsi 0 PWL(0 0 487.5n 0 487.7n {vdd} 987.5n {vdd} 987.7n 0 1487.5n 0 1487.7n {vdd})
VT5I t5i 0 PWL(0 0 1987.5n 0 1987.7n {vdd} 2487.5n {vdd} 2487.7n 0)
VT4I t4i 0 PWL(0 0 1487.5n 0 1487.7n {vdd} 1987.5n {vdd} 1987.7n 0 2487.5n 0 2487.7n {vdd})
VT2I t2i 0 PWL(0 {vdd} 1487.5n {vdd} 1487.7n 0)
VT1I t1i 0 PWL(0 0 1487.5n 0 1487.7n {vdd})
XBCK cki 0 0 vlog vlog clk sky130_fd_sc_hd__buf_2
XBPD 0 0 0 vlog vlog pd sky130_fd_sc_hd__buf_2
XBCA 0 0 0 vlog vlog cal sky130_fd_sc_hd__buf_2
XBTS tsi 0 0 vlog vlog ts sky130_fd_sc_hd__buf_2
XBT5 t5i 0 0 vlog vlog tm5 sky130_fd_sc_hd__buf_2
XBT4 t4i 0 0 vlog vlog tm4 sky130_fd_sc_hd__buf_2
XBT3 t4i 0 0 vlog vlog tm3 sky130_fd_sc_hd__buf_2
XBT2 t2i 0 0 vlog vlog tm2 sky130_fd_sc_hd__buf_2
XBT1 t1i 0 0 vlog vlog tm1 sky130_fd_sc_hd__buf_2
XBT0 0 0 0 vlog vlog tm0 sky130_fd_sc_hd__buf_2

XDUT vdd 0 inp inn ibias clk pd cal ts tm5 tm4 tm3 tm2 tm1 tm0 outp outn gustwake
XLP outp 0 0 vlog vlog lp sky130_fd_sc_hd__inv_1
XLN outn 0 0 vlog vlog ln sky130_fd_sc_hd__inv_1

.control
save vdd clk xdut.op xdut.on
* largest step 0.1 ns, as the calib deck (thresholds to tens of uV)
tran 0.1n 3u
let vh = 0.5*v(vdd)[0]
* the clock buffer's delay: samples are read where the CLK pin crosses VDD/2
meas tran hs_tck when v(clk)=vh rise=1 > /dev/null
let hs_dly = hs_tck - 12.5n
let dv = v(xdut.op) - v(xdut.on)
let hs_left = vector(4)
let hs_step = vector(4)
* falling edge of each transition, from 37.5 ns: index m (E = 37.5n + m*50n)
let hs_m = vector(4)
let hs_m[0] = 9
let hs_m[1] = 19
let hs_m[2] = 39
let hs_m[3] = 49
* each measure its own name (a failed measure keeps its old value)
foreach k 0 1 2 3
  let te = 37.5n + hs_m[$k]*50n + hs_dly
  let t_old = te - 25n
  let t_first = te + 25n
  let t_set = te + 475n
  meas tran hs_vold{$k} find dv at=$&t_old > /dev/null
  meas tran hs_vfirst{$k} find dv at=$&t_first > /dev/null
  meas tran hs_vset{$k} find dv at=$&t_set > /dev/null
  let hs_step[$k] = hs_vset{$k} - hs_vold{$k}
  let hs_left[$k] = 8*(hs_vfirst{$k} - hs_vset{$k})/(hs_vset{$k} - hs_vold{$k})
end
let left_su_lsb = hs_left[0]
let left_sd_lsb = hs_left[1]
let left_mu_lsb = hs_left[2]
let left_md_lsb = hs_left[3]
let left_lsb = vecmax(abs(hs_left))
let step_out_mv = 1e3*vecmin(abs(hs_step))
echo "left_lsb = $&left_lsb"
echo "left_su_lsb = $&left_su_lsb"
echo "left_sd_lsb = $&left_sd_lsb"
echo "left_mu_lsb = $&left_mu_lsb"
echo "left_md_lsb = $&left_md_lsb"
echo "step_out_mv = $&step_out_mv"
.endc
.end
