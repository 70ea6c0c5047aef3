gustwake biasup bench: the bias lines' wake-up from power-down, bias block with one and two channels' loads
* The bias block with its real loads: the preamp (VBT, 20 tail units) and the trim DAC (VBD, 65
* unit gates), the latch on the preamp's outputs with the clock running, inputs from the bridge,
* IBIAS from the bench's kit PMOS mirror on the bias block's supply, logic through kit buffers on
* their own supply. Beside it a second bias block carries two channels' loads (two preamps, trim
* DACs and latches on the same VBT and VBD, as the two-channel top wires them), on the same bridge,
* clock and logic lines. PD falls at T0 with a falling clock edge, CAL rises with it (trim code 0);
* TM5 rises 23 cycles later, as the logic's first magnitude trial, and the first magnitude vote is
* the rising edge half a cycle after that: 23.5 cycles (1.175 us at 20 MHz) after PD falls
* (rtl/gustwake_cal.sv: SETTLE = 16 falling edges, then 7 sign votes).
* Figures (one channel's loads; vbd_err, vbt_err, vbd_settle, vbt_settle, vbd_kick and tstart with
* _dual in the name: two channels' loads):
*   vbd_err_mv     |VBD at the first magnitude vote - VBD final| (final: 4 us after PD falls)
*   vbt_err_mv     the same for VBT
*   vbd_settle_us  PD pin falling to VBD staying within 0.5 mV of its final value, the first 5 ns
*                  after the code change left out (the units' drains kick VBD there, see vbd_kick_mv)
*   vbt_settle_us  the same for VBT
*   vbd_kick_mv    largest |VBD - final| from the code change to the vote (a kick of a few ns)
*   tstart_us      PD pin falling to the bias block's start-up window closing (st falling)
*   vbd_v, vbt_v   the final values
*   ibias_pd_na    current into the IBIAS pin in power-down (must be none but leakage)
*   ipd_bias_na    the bias block's VDD current in power-down, the bench mirror's output included
*   idd_bias_ua    the bias block's VDD current when settled (IBIAS, the VBT branch, the follower)
* Every figure comes from a measure; one that finds nothing leaves its vector undefined, and the
* next line that uses it stops the run with an error.
* It writes biasup_wave.txt (time, VBD, VBT, PD, st, then VBD and VBT with two channels' loads) in
* its run folder for scripts/plot_bias_wakeup.py.
.include $ROOT/benches/include/fixtures.inc
.include $ROOT/benches/include/top_wiring.inc

.param t0=237.5n tvote={t0 + 23.5*50n} tend={t0 + 4u}

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VBREF vbref 0 {vdd}
VLOG vlog 0 {vdd}
VIB ibm ibias 0
XIB vddb vbref ibm bench_ibias
VD vd 0 0
XBR inp inn vd bench_bridge

* 20 MHz clock (rising edges at 12.5 + 50k ns) and the logic's outputs, through kit buffers
VCKI cki 0 PULSE(0 {vdd} 12.5n 0.1n 0.1n 24.9n 50n)
VPDI pdi 0 PWL(0 {vdd} {t0} {vdd} {t0 + 0.2n} 0)
VCAI cai 0 PWL(0 0 {t0} 0 {t0 + 0.2n} {vdd})
VT5I t5i 0 PWL(0 0 {t0 + 1150n} 0 {t0 + 1150.2n} {vdd})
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
XPRE vdd 0 inp inn vbt op on gustwake_preamp
XTRIM vdd 0 vbd cal ts tm5 tm4 tm3 tm2 tm1 tm0 op on gustwake_trimdac
XLAT vdd 0 op on clk pd outp outn gustwake_latch
* the drawn top's wiring between the blocks
XWC op on inp inn vbt vdd 0 top_wiring_channel
XWL vbt vbd 0 top_wiring_lines
XLP outp 0 0 vlog vlog lp sky130_fd_sc_hd__inv_1
XLN outn 0 0 vlog vlog ln sky130_fd_sc_hd__inv_1
* the latch's SR stage from a defined state
.ic v(xlat.q)=0 v(xlat.qb)={vdd}

* --- a second bias block with two channels' loads on its VBT and VBD
VDDB2 vddb2 0 {vdd}
XIB2 vddb2 vbref ibias2 bench_ibias
XBIAS2 vddb2 0 ibias2 pd vbt2 vbd2 gustwake_bias
XPREA vdd 0 inp inn vbt2 opa ona gustwake_preamp
XTRIMA vdd 0 vbd2 cal ts tm5 tm4 tm3 tm2 tm1 tm0 opa ona gustwake_trimdac
XLATA vdd 0 opa ona clk pd outpa outna gustwake_latch
XPREB vdd 0 inp inn vbt2 opb onb gustwake_preamp
XTRIMB vdd 0 vbd2 cal ts tm5 tm4 tm3 tm2 tm1 tm0 opb onb gustwake_trimdac
XLATB vdd 0 opb onb clk pd outpb outnb gustwake_latch
* the drawn two-channel top's wiring between the blocks
XWCA opa ona inp inn vbt2 vdd 0 top_wiring_channel
XWCB opb onb inp inn vbt2 vdd 0 top_wiring_channel
XWL2 vbt2 vbd2 0 top_wiring_lines_dual
XLPA outpa 0 0 vlog vlog lpa sky130_fd_sc_hd__inv_1
XLNA outna 0 0 vlog vlog lna sky130_fd_sc_hd__inv_1
XLPB outpb 0 0 vlog vlog lpb sky130_fd_sc_hd__inv_1
XLNB outnb 0 0 vlog vlog lnb sky130_fd_sc_hd__inv_1
.ic v(xlata.q)=0 v(xlata.qb)={vdd} v(xlatb.q)=0 v(xlatb.qb)={vdd}

.control
save vdd vbd vbt pd xbias.st i(vib) i(vddb) vbd2 vbt2 xbias2.st
tran 0.5n 4.3u
let vh = 0.5*v(vdd)[0]
meas tran ipd_bias avg i(vddb) from=100n to=230n > /dev/null
meas tran ibias_pd avg i(vib) from=100n to=230n > /dev/null
meas tran tpdf when v(pd)=vh fall=1 > /dev/null
let tv = tpdf + 1.175u
let tf = tpdf + 4u
meas tran vbd_at_vote find v(vbd) at=$&tv > /dev/null
meas tran vbt_at_vote find v(vbt) at=$&tv > /dev/null
meas tran vbd_fin find v(vbd) at=$&tf > /dev/null
meas tran vbt_fin find v(vbt) at=$&tf > /dev/null
meas tran idd_set avg i(vddb) from=$&tf to=4.25u > /dev/null
meas tran tstc when v(xbias.st)=vh fall=1 > /dev/null
let tcode = tpdf + 1.15u
let tkick = tpdf + 1.155u
let ek = abs(v(vbd) - vbd_fin)
meas tran kick max ek from=$&tcode to=$&tv > /dev/null
let ed = ek * ((time lt tcode) + (time gt tkick))
let et = abs(v(vbt) - vbt_fin)
meas tran tsd when ed=0.5m cross=last > /dev/null
meas tran tst when et=0.5m cross=last > /dev/null
* two channels' loads
meas tran vbd2_at_vote find v(vbd2) at=$&tv > /dev/null
meas tran vbt2_at_vote find v(vbt2) at=$&tv > /dev/null
meas tran vbd2_fin find v(vbd2) at=$&tf > /dev/null
meas tran vbt2_fin find v(vbt2) at=$&tf > /dev/null
meas tran tstc2 when v(xbias2.st)=vh fall=1 > /dev/null
let ek2 = abs(v(vbd2) - vbd2_fin)
meas tran kick2 max ek2 from=$&tcode to=$&tv > /dev/null
let ed2 = ek2 * ((time lt tcode) + (time gt tkick))
let et2 = abs(v(vbt2) - vbt2_fin)
meas tran tsd2 when ed2=0.5m cross=last > /dev/null
meas tran tst2 when et2=0.5m cross=last > /dev/null
let vbd_err_mv = 1e3*abs(vbd_at_vote - vbd_fin)
let vbt_err_mv = 1e3*abs(vbt_at_vote - vbt_fin)
let vbd_settle_us = 1e6*(tsd - tpdf)
let vbt_settle_us = 1e6*(tst - tpdf)
let vbd_kick_mv = 1e3*kick
let tstart_us = 1e6*(tstc - tpdf)
let vbd_v = vbd_fin
let vbt_v = vbt_fin
let ibias_pd_na = 1e9*abs(ibias_pd)
let ipd_bias_na = -1e9*ipd_bias
let idd_bias_ua = -1e6*idd_set
let vbd_err_dual_mv = 1e3*abs(vbd2_at_vote - vbd2_fin)
let vbt_err_dual_mv = 1e3*abs(vbt2_at_vote - vbt2_fin)
let vbd_settle_dual_us = 1e6*(tsd2 - tpdf)
let vbt_settle_dual_us = 1e6*(tst2 - tpdf)
let vbd_kick_dual_mv = 1e3*kick2
let tstart_dual_us = 1e6*(tstc2 - tpdf)
echo "vbd_err_mv = $&vbd_err_mv"
echo "vbt_err_mv = $&vbt_err_mv"
echo "vbd_settle_us = $&vbd_settle_us"
echo "vbt_settle_us = $&vbt_settle_us"
echo "vbd_kick_mv = $&vbd_kick_mv"
echo "tstart_us = $&tstart_us"
echo "vbd_v = $&vbd_v"
echo "vbt_v = $&vbt_v"
echo "ibias_pd_na = $&ibias_pd_na"
echo "ipd_bias_na = $&ipd_bias_na"
echo "idd_bias_ua = $&idd_bias_ua"
echo "vbd_err_dual_mv = $&vbd_err_dual_mv"
echo "vbt_err_dual_mv = $&vbt_err_dual_mv"
echo "vbd_settle_dual_us = $&vbd_settle_dual_us"
echo "vbt_settle_dual_us = $&vbt_settle_dual_us"
echo "vbd_kick_dual_mv = $&vbd_kick_dual_mv"
echo "tstart_dual_us = $&tstart_dual_us"
wrdata biasup_wave.txt v(vbd) v(vbt) v(pd) v(xbias.st) v(vbd2) v(vbt2)
.endc
.end
