gustwake latch bench: decision delay, supply and power-down current, decisions of both signs
* The latch alone. OP/ON come from a stand-in of the preamp outputs: 5.1 kohm from a common-mode
* source and 750 fF to ground per side (plain bench R and C, as the preamp's load resistor and
* C_L). The whole pattern runs twice, at the lowest and the highest common mode that the preamp
* gives over the four corners and the trim codes (preamp bench, full code and code 0), both at
* every corner: VDD - 0.80 V (ss_hot, full code, the side that takes the trim current: 0.79 V
* below VDD) and VDD - 0.47 V (ff_hot, code 0: 0.48 V below). CLK and PD reach the macro pins
* through kit buffers on a supply of their own, OUTP/OUTN are each loaded by a kit inverter (on
* that supply too, so the measured VDD carries the latch alone). The differential OP-ON changes
* on the falling edge of CLK, as the logic does, and has 25 ns (about 6.5 time constants of
* 5.1 kohm x 750 fF) to settle before the rising edge.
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
*   tlatch_ns     CLK pin 50 % to the later of OUTP/OUTN crossing 50 %, worst over the four 6 mV
*                 decisions at both common modes
*   tlatch_lo_ns, tlatch_hi_ns   the same at the low and at the high common mode alone
*   tlatch10_ns   as tlatch_ns over the two 10 mV decisions, both common modes
*   idd_latch_ua  average VDD current over 50..400 ns (7 decisions at 20 MHz), the higher of the two
*   ipd_latch_na  average VDD current in PD, 505..705 ns, clock running at the pin, the higher
*   errors_latch  wrong decisions over the sixteen, plus one for each side that moves in PD

VDD vdd 0 {vdd}
VSS vss 0 0
* bench supplies: the kit buffers and the output loads; the common mode's reference
VBUF vbuf 0 {vdd}
VCMR cmr 0 {vdd}

* clock: 20 MHz, 50 % duty, first rising edge at 25 ns, into a kit buffer
VCKI cki 0 PULSE(0 {vdd} 25n 0.1n 0.1n 24.9n 50n)
XBCK cki 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
* power-down request, rises while CLK is low, into a kit buffer
VPDI pdi 0 PWL(0 0 405n 0 405.2n {vdd})
XBPD pdi 0 0 vbuf vbuf pd sky130_fd_sc_hd__buf_2

* stand-in of the preamp outputs: common mode below VDD (set by alter), half the differential a side
VCM cm cmr -0.8
VHP opx cm PWL(0 3m 50n 3m 51n -3m 100n -3m 101n 5m 150n 5m 151n -5m 200n -5m 201n 0.5m
+ 250n 0.5m 251n -0.5m 300n -0.5m 301n 3m 350n 3m 351n -3m)
VHN onx cm PWL(0 -3m 50n -3m 51n 3m 100n 3m 101n -5m 150n -5m 151n 5m 200n 5m 201n -0.5m
+ 250n -0.5m 251n 0.5m 300n 0.5m 301n -3m 350n -3m 351n 3m)
RLP opx op 5.1k
RLN onx on 5.1k
CLP op 0 750f
CLN on 0 750f

XDUT vdd vss op on clk pd outp outn gustwake_latch

* output loads: one kit inverter each
XLP outp 0 0 vbuf vbuf lp sky130_fd_sc_hd__inv_1
XLN outn 0 0 vbuf vbuf ln sky130_fd_sc_hd__inv_1

* start the SR latch from a defined state: OUTP = 0, so the first (+6 mV) decision flips it
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
save vdd clk outp outn i(VDD)
* each run opens a new plot: what is kept across the two is carried in variables
set tworst = 0
set t10worst = 0
set iddmax = 0
set ipdmax = 0
set nerrs = 0
foreach dcm 0.80 0.47
  alter VCM dc = -$dcm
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
  let nerr = $nerrs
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
  let cmv = v(vdd)[0] - $dcm
  if $dcm > 0.6
    echo "vcm_lo_v = $&cmv"
    echo "tlatch_lo_ns = $&tl"
  else
    echo "vcm_hi_v = $&cmv"
    echo "tlatch_hi_ns = $&tl"
  end
  * the worst of both
  if tl < $tworst
    let tl = $tworst
  end
  if tl10 < $t10worst
    let tl10 = $t10worst
  end
  if idd < $iddmax
    let idd = $iddmax
  end
  if ipdn < $ipdmax
    let ipdn = $ipdmax
  end
  set tworst = "$&tl"
  set t10worst = "$&tl10"
  set iddmax = "$&idd"
  set ipdmax = "$&ipdn"
  set nerrs = "$&nerr"
end
echo "tlatch_ns = $tworst"
echo "tlatch10_ns = $t10worst"
echo "idd_latch_ua = $iddmax"
echo "ipd_latch_na = $ipdmax"
echo "errors_latch = $nerrs"
.endc
.end
