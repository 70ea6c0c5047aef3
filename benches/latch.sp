gustwake latch bench: decision delay, supply and power-down current, decisions of both signs
* The latch alone. OP/ON come from a stand-in of the preamp outputs: 8.3 kohm from a common-mode
* source at VDD - 0.5 V and 350 fF to ground per side (plain bench R and C, as the preamp's load
* resistor and C_L). CLK and PD reach the macro pins through kit buffers on a supply of their own,
* OUTP/OUTN are each loaded by a kit inverter (on that supply too, so the measured VDD carries the
* latch alone). The differential OP-ON changes on the falling edge of CLK, as the logic does,
* and has 25 ns (about 8.6 time constants of 8.3 kohm x 350 fF) to settle before the rising edge.
*
* Pattern of OP-ON (mV), one decision per rising edge at 25 + 50k ns, k = 0..7:
*   +6 -6 +10 -10 +1 -1 +6 -6
* 6 mV is 1 mV at the macro input times the lowest preamp gain (6); each decision flips the
* outputs, so every decision has an output edge to time. PD rises at 405 ns (CLK low), the clock
* keeps running, and the power-down current is averaged from 505 to 705 ns, after its entry.
*
* The measures are sent to /dev/null so that only the figures below are printed; a measure
* that finds nothing leaves the preset 1 s delay, which fails the figure.
* Figures:
*   tlatch_ns     CLK pin 50 % to the later of OUTP/OUTN crossing 50 %, worst over the four 6 mV decisions
*   tlatch10_ns   the same over the two 10 mV decisions
*   idd_latch_ua  average VDD current over 50..400 ns (7 decisions at 20 MHz)
*   ipd_latch_na  average VDD current in PD, 505..705 ns, clock running at the pin
*   errors_latch  wrong decisions over the eight, plus one if the outputs move in PD

VDD vdd 0 {vdd}
VSS vss 0 0
* bench supply for the kit buffers and the output loads
VBUF vbuf 0 {vdd}

* clock: 20 MHz, 50 % duty, first rising edge at 25 ns, into a kit buffer
VCKI cki 0 PULSE(0 {vdd} 25n 0.1n 0.1n 24.9n 50n)
XBCK cki 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
* power-down request, rises while CLK is low, into a kit buffer
VPDI pdi 0 PWL(0 0 405n 0 405.2n {vdd})
XBPD pdi 0 0 vbuf vbuf pd sky130_fd_sc_hd__buf_2

* stand-in of the preamp outputs: common mode VDD - 0.5 V, half the differential on each side
VCM cm 0 {vdd-0.5}
VHP opx cm PWL(0 3m 50n 3m 51n -3m 100n -3m 101n 5m 150n 5m 151n -5m 200n -5m 201n 0.5m
+ 250n 0.5m 251n -0.5m 300n -0.5m 301n 3m 350n 3m 351n -3m)
VHN onx cm PWL(0 -3m 50n -3m 51n 3m 100n 3m 101n -5m 150n -5m 151n 5m 200n 5m 201n -0.5m
+ 250n -0.5m 251n 0.5m 300n 0.5m 301n -3m 350n -3m 351n 3m)
RLP opx op 8.3k
RLN onx on 8.3k
CLP op 0 350f
CLN on 0 350f

XDUT vdd vss op on clk pd outp outn gustwake_latch

* output loads: one kit inverter each
XLP outp 0 0 vbuf vbuf lp sky130_fd_sc_hd__inv_1
XLN outn 0 0 vbuf vbuf ln sky130_fd_sc_hd__inv_1

* start the SR latch from a defined state: OUTP = 0, so the first (+6 mV) decision flips it
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
save vdd clk outp outn i(VDD)
tran 10p 705n
let vh = 0.5*v(vdd)[0]
* expected sign of each decision
let sgn = vector(8)
let sgn[0] = 1
let sgn[1] = -1
let sgn[2] = 1
let sgn[3] = -1
let sgn[4] = 1
let sgn[5] = -1
let sgn[6] = 1
let sgn[7] = -1
let dly = vector(8)
let nerr = 0
let k = 0
while k < 8
  let tw = 25e-9 + 50e-9*k - 5e-9
  let ts = 25e-9 + 50e-9*k + 20e-9
  let tck = 0
  let tp = 1
  let tn = 1
  meas tran tck when v(clk)=$&vh rise=1 td=$&tw > /dev/null
  meas tran tp when v(outp)=$&vh cross=1 td=$&tw > /dev/null
  meas tran tn when v(outn)=$&vh cross=1 td=$&tw > /dev/null
  meas tran vp find v(outp) at=$&ts > /dev/null
  meas tran vn find v(outn) at=$&ts > /dev/null
  let dly[k] = tp - tck
  if tn > tp
    let dly[k] = tn - tck
  end
  if sgn[k] > 0
    if vp < vh
      let nerr = nerr + 1
    end
    if vn > vh
      let nerr = nerr + 1
    end
  else
    if vp > vh
      let nerr = nerr + 1
    end
    if vn < vh
      let nerr = nerr + 1
    end
  end
  let k = k + 1
end
* in PD the outputs hold the last decision (-6 mV: OUTP low)
meas tran vppd find v(outp) at=700n > /dev/null
meas tran vnpd find v(outn) at=700n > /dev/null
if vppd > vh
  let nerr = nerr + 1
end
if vnpd < vh
  let nerr = nerr + 1
end
let t6 = dly[0]
if dly[1] > t6
  let t6 = dly[1]
end
if dly[6] > t6
  let t6 = dly[6]
end
if dly[7] > t6
  let t6 = dly[7]
end
let t10 = dly[2]
if dly[3] > t10
  let t10 = dly[3]
end
meas tran iop avg i(VDD) from=50n to=400n > /dev/null
meas tran ipd avg i(VDD) from=505n to=705n > /dev/null
let tl = t6*1e9
let tl10 = t10*1e9
let idd = -iop*1e6
let ipdn = -ipd*1e9
echo "tlatch_ns = $&tl"
echo "tlatch10_ns = $&tl10"
echo "idd_latch_ua = $&idd"
echo "ipd_latch_na = $&ipdn"
echo "errors_latch = $&nerr"
.endc
.end
