gustwake biasup bench, short: the bias lines' wake-up with two channels' loads, to the first magnitude vote
* The two-channel copy of benches/biasup.sp alone, for the bias block's own configuration: one bias
* block carrying two preamps, trim DACs and latches on its VBT and VBD (as the two-channel top
* wires them), inputs from the bridge, IBIAS from the bench's kit PMOS mirror on the bias block's
* supply, logic through kit buffers on their own supply. PD falls at T0 with a falling clock edge,
* CAL rises with it (trim code 0); TM5 rises 23 cycles later, as the logic's first magnitude trial,
* and the first magnitude vote is the rising edge half a cycle after that: 23.5 cycles (1.175 us at
* 20 MHz) after PD falls. The transient stops just after that vote; the final values come from an
* operating point in the state the lines settle to (PD low, CAL and TM5 high, clock low): each
* stimulus source's DC value is that state, its waveform the wake-up.
* Figures:
*   vbd_err_dual_mv   |VBD at the first magnitude vote - VBD final|
*   vbt_err_dual_mv   the same for VBT
*   vbd_kick_dual_mv  largest |VBD - final| from the code change to the vote (a kick of a few ns)
*   tstart_dual_us    PD pin falling to the bias block's start-up window closing (st falling)
*   vbd_v, vbt_v      the final values
* Every figure comes from a measure; one that finds nothing leaves its vector undefined, and the
* next line that uses it stops the run with an error.
.include $ROOT/benches/include/fixtures.inc

.param t0=237.5n

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VBREF vbref 0 {vdd}
VLOG vlog 0 {vdd}
XIB vddb vbref ibias bench_ibias
VD vd 0 0
XBR inp inn vd bench_bridge

* 20 MHz clock (rising edges at 12.5 + 50k ns) and the logic's outputs, through kit buffers
VCKI cki 0 DC 0 PULSE(0 {vdd} 12.5n 0.1n 0.1n 24.9n 50n)
VPDI pdi 0 DC 0 PWL(0 {vdd} {t0} {vdd} {t0 + 0.2n} 0)
VCAI cai 0 DC {vdd} PWL(0 0 {t0} 0 {t0 + 0.2n} {vdd})
VT5I t5i 0 DC {vdd} PWL(0 0 {t0 + 1150n} 0 {t0 + 1150.2n} {vdd})
XBCK cki 0 0 vlog vlog clk sky130_fd_sc_hd__buf_2
XBPD pdi 0 0 vlog vlog pd sky130_fd_sc_hd__buf_2
XBCA cai 0 0 vlog vlog cal sky130_fd_sc_hd__buf_2
XBTS 0 0 0 vlog vlog ts sky130_fd_sc_hd__buf_2
XBT5 t5i 0 0 vlog vlog tm5 sky130_fd_sc_hd__buf_2
XBT4 0 0 0 vlog vlog tm4 sky130_fd_sc_hd__buf_2
XBT3 0 0 0 vlog vlog tm3 sky130_fd_sc_hd__buf_2
XBT2 0 0 0 vlog vlog tm2 sky130_fd_sc_hd__buf_2
XBT1 0 0 0 vlog vlog tm1 sky130_fd_sc_hd__buf_2
XBT0 0 0 0 vlog vlog tm0 sky130_fd_sc_hd__buf_2

XBIAS vddb 0 ibias pd vbt vbd gustwake_bias
XPREA vdd 0 inp inn vbt opa ona gustwake_preamp
XTRIMA vdd 0 vbd cal ts tm5 tm4 tm3 tm2 tm1 tm0 opa ona gustwake_trimdac
XLATA vdd 0 opa ona clk pd outpa outna gustwake_latch
XPREB vdd 0 inp inn vbt opb onb gustwake_preamp
XTRIMB vdd 0 vbd cal ts tm5 tm4 tm3 tm2 tm1 tm0 opb onb gustwake_trimdac
XLATB vdd 0 opb onb clk pd outpb outnb gustwake_latch
XLPA outpa 0 0 vlog vlog lpa sky130_fd_sc_hd__inv_1
XLNA outna 0 0 vlog vlog lna sky130_fd_sc_hd__inv_1
XLPB outpb 0 0 vlog vlog lpb sky130_fd_sc_hd__inv_1
XLNB outnb 0 0 vlog vlog lnb sky130_fd_sc_hd__inv_1
* the latches' SR stages from a defined state
.ic v(xlata.q)=0 v(xlata.qb)={vdd} v(xlatb.q)=0 v(xlatb.qb)={vdd}

.control
* final values: the settled state
op
let x = v(vbd)
set vbdf = "$&x"
let x = v(vbt)
set vbtf = "$&x"
* wake-up to just after the first magnitude vote
save vdd vbd vbt pd xbias.st
tran 0.5n 1.45u
let vh = 0.5*v(vdd)[0]
meas tran tpdf when v(pd)=vh fall=1 > /dev/null
let tv = tpdf + 1.175u
let tcode = tpdf + 1.15u
meas tran vbd_at_vote find v(vbd) at=$&tv > /dev/null
meas tran vbt_at_vote find v(vbt) at=$&tv > /dev/null
meas tran tstc when v(xbias.st)=vh fall=1 > /dev/null
let ek = abs(v(vbd) - $vbdf)
meas tran kick max ek from=$&tcode to=$&tv > /dev/null
let vbd_err_dual_mv = 1e3*abs(vbd_at_vote - $vbdf)
let vbt_err_dual_mv = 1e3*abs(vbt_at_vote - $vbtf)
let vbd_kick_dual_mv = 1e3*kick
let tstart_dual_us = 1e6*(tstc - tpdf)
let vbd_v = $vbdf
let vbt_v = $vbtf
echo "vbd_err_dual_mv = $&vbd_err_dual_mv"
echo "vbt_err_dual_mv = $&vbt_err_dual_mv"
echo "vbd_kick_dual_mv = $&vbd_kick_dual_mv"
echo "tstart_dual_us = $&tstart_dual_us"
echo "vbd_v = $&vbd_v"
echo "vbt_v = $&vbt_v"
.endc
.end
