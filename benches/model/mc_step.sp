gustwake model fit, settling of a code step: the whole macro in run mode, 8 LSB steps
* Run by scripts/modelcheck.py at the run's corner (its header and netlist are prepended; the
* netlist holds the top, listed in the bench's cells).
* The hysteresis step's four transitions (as the hystep bench: an 8 LSB code step on a falling
* clock edge, inputs from the bridge at 0 V, clock running), each code held six cycles:
*   su  0.2875 us  -4 -> +4 (TS flips)        sd  0.5875 us  +4 -> -4
*   mu  1.1875 us  26 -> 34 (TM5 on, TM4, TM3 off)   md  1.4875 us  34 -> 26
* (0.8875 us: -4 -> 26 only sets up the second pair.)
* Time 0 of a transition is its falling edge at the CLK pin (VDD/2, through the clock buffer's rise
* delay, as the hystep bench); V = V(OP) - V(ON), settled at the sixth rising edge after it, old at
* the rising edge before it.
*   share_X_Tns   (V(T) - V settled) / (V old - V settled) at T = 10, 15, 20, 25 ns (25 ns: the
*                 next rising edge, the decision the step is for)
*   step_X_mv     V settled - V old
.include $ROOT/benches/include/fixtures.inc

VDD vdd 0 {vdd}
VDL vdl 0 {vdd}
VBR vbr 0 {vdd}
XIB vdd vbr ibias bench_ibias
VD vd 0 0
XBR inp inn vd bench_bridge

* 20 MHz clock and the code through kit buffers; each code change 0.2 ns long at a falling edge
VCKI cki 0 PULSE(0 {vdd} 12.5n 0.1n 0.1n 24.9n 50n)
VTSI tsi 0 PWL(0 0 287.5n 0 287.7n {vdd} 587.5n {vdd} 587.7n 0 887.5n 0 887.7n {vdd})
VT5I t5i 0 PWL(0 0 1187.5n 0 1187.7n {vdd} 1487.5n {vdd} 1487.7n 0)
VT4I t4i 0 PWL(0 0 887.5n 0 887.7n {vdd} 1187.5n {vdd} 1187.7n 0 1487.5n 0 1487.7n {vdd})
VT2I t2i 0 PWL(0 {vdd} 887.5n {vdd} 887.7n 0)
VT1I t1i 0 PWL(0 0 887.5n 0 887.7n {vdd})
XBCK cki 0 0 vdl vdl clk sky130_fd_sc_hd__buf_2
XBPD 0 0 0 vdl vdl pd sky130_fd_sc_hd__buf_2
XBCA 0 0 0 vdl vdl cal sky130_fd_sc_hd__buf_2
XBTS tsi 0 0 vdl vdl ts sky130_fd_sc_hd__buf_2
XBT5 t5i 0 0 vdl vdl tm5 sky130_fd_sc_hd__buf_2
XBT4 t4i 0 0 vdl vdl tm4 sky130_fd_sc_hd__buf_2
XBT3 t4i 0 0 vdl vdl tm3 sky130_fd_sc_hd__buf_2
XBT2 t2i 0 0 vdl vdl tm2 sky130_fd_sc_hd__buf_2
XBT1 t1i 0 0 vdl vdl tm1 sky130_fd_sc_hd__buf_2
XBT0 0 0 0 vdl vdl tm0 sky130_fd_sc_hd__buf_2
XDUT vdd 0 inp inn ibias clk pd cal ts tm5 tm4 tm3 tm2 tm1 tm0 outp outn gustwake
XLP outp 0 0 vdl vdl loadp sky130_fd_sc_hd__inv_1
XLN outn 0 0 vdl vdl loadn sky130_fd_sc_hd__inv_1

.control
* Hazard: OP and ON are the top's inner nets; a drawn top must label them in its top cell.
save vdd clk xdut.op xdut.on
* largest step 0.1 ns, as the hystep bench
tran 0.1n 1.79u
let vh = 0.5*v(vdd)[0]
* the clock buffer's delay: the 25 ns sample is where the CLK pin rises through VDD/2
meas tran ms_tck when v(clk)=vh rise=1 > /dev/null
let dv = v(xdut.op) - v(xdut.on)
* falling edge of each transition: ms_tck + 25n + m*50n
let ms_m = vector(4)
let ms_m[0] = 5
let ms_m[1] = 11
let ms_m[2] = 23
let ms_m[3] = 29
* each measure its own name (a failed measure keeps its old value)
let kk = 0
foreach lab su sd mu md
  let te = ms_tck + 25n + ms_m[kk]*50n
  let t_old = te - 25n
  let t_set = te + 275n
  meas tran ms_vold_{$lab} find dv at=$&t_old > /dev/null
  meas tran ms_vset_{$lab} find dv at=$&t_set > /dev/null
  let ms_mv = 1e3*(ms_vset_{$lab} - ms_vold_{$lab})
  echo "step_{$lab}_mv = $&ms_mv"
  foreach x 10 15 20 25
    let t_x = te + $x*1n
    meas tran ms_v_{$lab}_{$x} find dv at=$&t_x > /dev/null
    let ms_share = (ms_v_{$lab}_{$x} - ms_vset_{$lab})/(ms_vold_{$lab} - ms_vset_{$lab})
    echo "share_{$lab}_{$x}ns = $&ms_share"
  end
  let kk = kk + 1
end
.endc
.end
