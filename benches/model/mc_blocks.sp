gustwake model fit, DC and small signal: bias + preamp + trim DAC, loaded by the latch in reset
* Run by scripts/modelcheck.py at the run's corner (its header and netlist are prepended).
*   gain           differential DC gain at code 0, 1 kHz
*   tau_ac_ns      1 / (2 pi f3dB) of that gain (the model's own time constant is fitted to a
*                  code step's transient, benches/model/mc_step.sp)
*   noise_uv       output noise 1 kHz to 10 GHz over the full-code gain, at full code
*                  (TS = 1, TM = 63), the preamp row's estimate from .noise
*   null0_mv       threshold at code 0 (the systematic offset)
*   w_p0..w_p5_mv  threshold shift of code +2^k from code 0
*   w_n0..w_n5_mv  threshold shift of code -2^k from code 0, as a magnitude
*   h_mv           threshold shift of the half unit (code 0, CAL = 1), signed
* A threshold is the input that nulls V(OP) - V(ON): two secant steps from 0 and 1 mV.
.include $ROOT/benches/include/fixtures.inc
VDD VDD 0 {vdd}
VBREF VBREF 0 {vdd}
VLOG VLOG 0 {vdd}
XIB VDD VBREF IBIAS bench_ibias
VD VD 0 dc 0 ac 1
XBR INP INN VD bench_bridge
* buffer inputs (volts, set from the control section)
VPDI pdi 0 0
VCKI cki 0 0
VCAI cai 0 0
VTSI tsi 0 0
VT5I t5i 0 0
VT4I t4i 0 0
VT3I t3i 0 0
VT2I t2i 0 0
VT1I t1i 0 0
VT0I t0i 0 0
XBPD pdi 0 0 VLOG VLOG PD sky130_fd_sc_hd__buf_2
XBCK cki 0 0 VLOG VLOG CLK sky130_fd_sc_hd__buf_2
XBCA cai 0 0 VLOG VLOG CAL sky130_fd_sc_hd__buf_2
XBTS tsi 0 0 VLOG VLOG TS sky130_fd_sc_hd__buf_2
XBT5 t5i 0 0 VLOG VLOG TM5 sky130_fd_sc_hd__buf_2
XBT4 t4i 0 0 VLOG VLOG TM4 sky130_fd_sc_hd__buf_2
XBT3 t3i 0 0 VLOG VLOG TM3 sky130_fd_sc_hd__buf_2
XBT2 t2i 0 0 VLOG VLOG TM2 sky130_fd_sc_hd__buf_2
XBT1 t1i 0 0 VLOG VLOG TM1 sky130_fd_sc_hd__buf_2
XBT0 t0i 0 0 VLOG VLOG TM0 sky130_fd_sc_hd__buf_2
XBIAS VDD 0 IBIAS PD VBT VBD gustwake_bias
XPRE VDD 0 INP INN VBT OP ON gustwake_preamp
XTRIM VDD 0 VBD CAL TS TM5 TM4 TM3 TM2 TM1 TM0 OP ON gustwake_trimdac
XLAT VDD 0 OP ON CLK PD OUTP OUTN gustwake_latch
XLP OUTP 0 0 VDD VDD lp sky130_fd_sc_hd__inv_1
XLN OUTN 0 0 VDD VDD ln sky130_fd_sc_hd__inv_1
.control
* Working vectors live in the const plot; each analysis's plot is read and destroyed at once.
setplot const
let vh = 0
let e0 = 0
let e1 = 0
let e2 = 0
let ga = 0
op
let const.vh = v(VLOG)
destroy all
setplot const
* --- gain at code 0, and its -3 dB frequency (log-linear between the points around gain/sqrt(2))
let f3 = 0
ac dec 40 1k 10G
let gd = mag(v(OP) - v(ON))/mag(v(INP) - v(INN))
let const.ga = gd[0]
let g3 = gd[0]/sqrt(2)
let nf = length(gd)
let k = 1
while k < nf
  if gd[k] < g3
    let km = k - 1
    let fa = real(frequency[km])
    let fb = real(frequency[k])
    let gk = gd[km]
    let gl = gd[k]
    let const.f3 = fa*(fb/fa)^((gk - g3)/(gk - gl))
    break
  end
  let k = k + 1
end
destroy all
setplot const
echo "gain = $&ga"
* no crossing below 10 GHz: no figure
if f3 > 0
  let tauo = 1e9/(2*pi*f3)
  let f3m = f3/1e6
  echo "f3db_mhz = $&f3m"
  echo "tau_ac_ns = $&tauo"
end
* --- thresholds: index 0 code 0; 1..6 code +2^k; 7..12 code -2^k; 13 code 0 with CAL = 1
let null = vector(14)
let idx = 0
while idx < 14
  let cal = 0
  let ts = 0
  let m = 0
  if idx > 0
    let m = 2^(idx - 1)
    let ts = 1
  end
  if idx > 6
    let m = 2^(idx - 7)
    let ts = 0
  end
  if idx = 13
    let m = 0
    let cal = 1
  end
  let lv = cal*vh
  alter vcai dc = $&lv
  let lv = ts*vh
  alter vtsi dc = $&lv
  let b5 = floor(m/32)
  let r = m - 32*b5
  let b4 = floor(r/16)
  let r = r - 16*b4
  let b3 = floor(r/8)
  let r = r - 8*b3
  let b2 = floor(r/4)
  let r = r - 4*b2
  let b1 = floor(r/2)
  let b0 = r - 2*b1
  let lv = b5*vh
  alter vt5i dc = $&lv
  let lv = b4*vh
  alter vt4i dc = $&lv
  let lv = b3*vh
  alter vt3i dc = $&lv
  let lv = b2*vh
  alter vt2i dc = $&lv
  let lv = b1*vh
  alter vt1i dc = $&lv
  let lv = b0*vh
  alter vt0i dc = $&lv
  alter vd dc = 0
  op
  let const.e0 = v(OP) - v(ON)
  destroy all
  setplot const
  alter vd dc = 1e-3
  op
  let const.e1 = v(OP) - v(ON)
  destroy all
  setplot const
  let x1 = -1e-3*e0/(e1 - e0)
  alter vd dc = $&x1
  op
  let const.e2 = v(OP) - v(ON)
  destroy all
  setplot const
  let x2 = x1 - e2*x1/(e2 - e0)
  let null[idx] = x2
  let idx = idx + 1
end
let sh = 1000*(null - null[0])
let n0 = 1000*null[0]
echo "null0_mv = $&n0"
let wp = sh[1]
echo "w_p0_mv = $&wp"
let wp = sh[2]
echo "w_p1_mv = $&wp"
let wp = sh[3]
echo "w_p2_mv = $&wp"
let wp = sh[4]
echo "w_p3_mv = $&wp"
let wp = sh[5]
echo "w_p4_mv = $&wp"
let wp = sh[6]
echo "w_p5_mv = $&wp"
let wn = -sh[7]
echo "w_n0_mv = $&wn"
let wn = -sh[8]
echo "w_n1_mv = $&wn"
let wn = -sh[9]
echo "w_n2_mv = $&wn"
let wn = -sh[10]
echo "w_n3_mv = $&wn"
let wn = -sh[11]
echo "w_n4_mv = $&wn"
let wn = -sh[12]
echo "w_n5_mv = $&wn"
let hh = sh[13]
echo "h_mv = $&hh"
* --- noise at full code, CAL = 0
alter vcai dc = 0
alter vtsi dc = $&vh
alter vt5i dc = $&vh
alter vt4i dc = $&vh
alter vt3i dc = $&vh
alter vt2i dc = $&vh
alter vt1i dc = $&vh
alter vt0i dc = $&vh
ac dec 10 1k 1Meg
let const.ga = mag(v(OP) - v(ON))[0]/mag(v(INP) - v(INN))[0]
destroy all
setplot const
set gf = "$&ga"
noise v(OP, ON) VD dec 20 1k 10G
setplot noise2
let nin = 1e6*onoise_total/$gf
echo "noise_uv = $&nin"
.endc
.end
