gustwake trim bench: input-referred shift of every trim code, DC, bias + preamp + trim DAC + latch load
* DC, CAL = 0: for each code t = -63..+63 the input that nulls V(OP) - V(ON) (two secant steps),
* and its shift from code 0; t > 0 must raise the threshold.
.include $ROOT/benches/include/fixtures.inc
.include $ROOT/benches/include/top_wiring.inc
VDD VDD 0 {vdd}
VBREF VBREF 0 {vdd}
VLOG VLOG 0 {vdd}
XIB VDD VBREF IBIAS bench_ibias
VD VD 0 dc 0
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
* the drawn top's wiring between the blocks (no part in a DC figure; kept so the deck is the macro)
XWC OP ON INP INN VBT VDD 0 top_wiring_channel
XWL VBT VBD 0 top_wiring_lines
XLP OUTP 0 0 VDD VDD lp sky130_fd_sc_hd__inv_1
XLN OUTN 0 0 VDD VDD ln sky130_fd_sc_hd__inv_1
.control
* Working vectors live in the const plot (made there first, so that const.NAME assigns to them
* from an op's plot); each op's plot is read and destroyed at once.
setplot const
let vh = 0
let e0 = 0
let e1 = 0
let e2 = 0
op
let const.vh = v(VLOG)
destroy all
setplot const
let null = vector(128)
* index 0..126 holds t = -63..+63; index 127 holds code 0 with CAL = 1
let idx = 0
while idx < 128
  let t = idx - 63
  let cal = 0
  if idx = 127
    let t = 0
    let cal = 1
  end
  let m = abs(t)
  let ts = 0
  if t > 0
    let ts = 1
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
let sh = 1000*(null - null[63])
let pos = sh[126]
let neg = -sh[0]
let range = pos
if neg < pos
  let range = neg
end
echo "range_mv = $&range"
let stp = 0
let j = 0
while j < 126
  let d = abs(sh[j+1] - sh[j])
  if d > stp
    let stp = d
  end
  let j = j + 1
end
echo "step_mv = $&stp"
let lsb = range/63
echo "lsb_mv = $&lsb"
let half = sh[127]
echo "half_mv = $&half"
let sm1 = sh[62]
let sp1 = sh[64]
echo "shift_m1_mv = $&sm1"
echo "shift_p1_mv = $&sp1"
let sp63 = sh[126]
let sm63 = sh[0]
echo "shift_p63_mv = $&sp63"
echo "shift_m63_mv = $&sm63"
* Hysteresis windows: h LSB each side of a run code tr, the codes tr - h and tr + h saturated at
* +-63 (design description, Hysteresis); at tr = 0, and the least and largest over |tr| <= 63 - h
* where the window is centred on the run code
foreach h 1 2 4
  let w0 = sh[63 + $h] - sh[63 - $h]
  let wmin = w0
  let wmax = w0
  let j = $h
  while j < 127 - $h
    let w = sh[j + $h] - sh[j - $h]
    if w < wmin
      let wmin = w
    end
    if w > wmax
      let wmax = w
    end
    let j = j + 1
  end
  echo "win{$h}_mv = $&w0"
  echo "win{$h}_min_mv = $&wmin"
  echo "win{$h}_max_mv = $&wmax"
end
* the window at the end codes: tr = +-63 drives +-(63 - h) and +-63
let wend = sh[126] - sh[122]
echo "win4_p63_mv = $&wend"
let wend = sh[4] - sh[0]
echo "win4_m63_mv = $&wend"
* shift of every code against t (trim_shift.txt, for the datasheet's transfer plot)
setplot new
let tcode = vector(127) - 63
let shift_mv = const.sh[0,126]
setscale tcode
set wr_vecnames
wrdata trim_shift.txt shift_mv
.endc
.end
