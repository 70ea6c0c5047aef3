gustwake biasloop bench: phase margin of the bias block's follower loop, one and two channels' loads
* The bias block's native follower drives the trim diode's gates from its drain: a loop (nd
* integrates IBIAS less the 36 units' current). An AC current i into nd gives Z = v(nbd) / i; with
* y the 36 units' transadmittance (their drain current over their gate voltage), the loop gain is
* T = y Z / (1 - y Z). y comes from a bench replica of one unit, its gate and drain held at the
* operating point's nbd and nd and an AC volt on its gate: y = 36 i_d, with the lag of the units'
* gate-drain charge that gm alone leaves out. The bench reads only the block's labelled nets (nd,
* nbd, tc, st), never a device of its own, so a drawn and renumbered block runs alike. Read with
* the start-up window open (a bench resistor holds the timer node tc low, so XBY shorts the
* filter) and closed, with one channel's loads (a preamp and a trim DAC at full code) and with two
* channels' on one bias block.
*   pm_open_deg, pm_closed_deg            phase margin, one channel's loads, window open, closed
*   pm_open_dual_deg, pm_closed_dual_deg  the same with two channels' loads
*   pm_min_deg                            the least of the four
*   fc_open_mhz, fc_open_dual_mhz         the crossover with the window open
*   st_open, st_closed                    the window signal in each case, over VDD (1 and 0)
.include $ROOT/benches/include/fixtures.inc
.include $ROOT/benches/include/top_wiring.inc

VDD vdd 0 {vdd}
VBREF vbref 0 {vdd}
VLOG vlog 0 {vdd}
VD vd 0 0
XBR inp inn vd bench_bridge
* logic inputs through kit buffers: PD = 0, CAL = 0, TS = 1, TM = 63
VHI hi 0 {vdd}
XBPD 0 0 0 vlog vlog pd sky130_fd_sc_hd__buf_2
XBCA 0 0 0 vlog vlog cal sky130_fd_sc_hd__buf_2
XBTS hi 0 0 vlog vlog ts sky130_fd_sc_hd__buf_2
XBTM hi 0 0 vlog vlog tm sky130_fd_sc_hd__buf_2

* one channel's loads
XIB1 vdd vbref ib1 bench_ibias
IAC1 0 xb1.nd DC 0 AC 0
XB1 vdd 0 ib1 pd vbt1 vbd1 gustwake_bias
XP1 vdd 0 inp inn vbt1 op1 on1 gustwake_preamp
XT1 vdd 0 vbd1 cal ts tm tm tm tm tm tm op1 on1 gustwake_trimdac
* the drawn top's VBT and VBD lines
XWL1 vbt1 vbd1 0 top_wiring_lines
* two channels' loads
XIB2 vdd vbref ib2 bench_ibias
IAC2 0 xb2.nd DC 0 AC 0
XB2 vdd 0 ib2 pd vbt2 vbd2 gustwake_bias
XP2A vdd 0 inp inn vbt2 op2a on2a gustwake_preamp
XT2A vdd 0 vbd2 cal ts tm tm tm tm tm tm op2a on2a gustwake_trimdac
XP2B vdd 0 inp inn vbt2 op2b on2b gustwake_preamp
XT2B vdd 0 vbd2 cal ts tm tm tm tm tm tm op2b on2b gustwake_trimdac
* the drawn two-channel top's VBT and VBD lines
XWL2 vbt2 vbd2 0 top_wiring_lines_dual
* the window: tc held low opens it; 1 Tohm for the closed case
RTC1 xb1.tc 0 1
RTC2 xb2.tc 0 1
* replicas of one trim-diode unit (bench parts), gate and drain set from each operating point
VRG1 rg1 0 DC 0 AC 1
VRD1 rd1 0 DC 0
XRU1 rd1 rg1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
VRG2 rg2 0 DC 0 AC 1
VRD2 rd2 0 DC 0
XRU2 rd2 rg2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
* --- window open
op
let vr = v(xb1.nbd)
alter vrg1 dc = $&vr
let vr = v(xb1.nd)
alter vrd1 dc = $&vr
let vr = v(xb2.nbd)
alter vrg2 dc = $&vr
let vr = v(xb2.nd)
alter vrd2 dc = $&vr
let sto = 0.5*(v(xb1.st) + v(xb2.st)) / v(vdd)
set stov = "$&sto"
alter IAC1 acmag = 1
ac dec 40 10k 1G
let yo1 = -36*i(vrd1)
let to1 = yo1*v(xb1.nbd) / (1 - yo1*v(xb1.nbd))
let mo1 = db(to1)
let po1 = 180/pi*cph(to1)
meas ac fco1 when mo1=0 fall=1 > /dev/null
meas ac pho1 find po1 at=fco1 > /dev/null
set pho1v = "$&pho1"
set fco1v = "$&fco1"
alter IAC1 acmag = 0
alter IAC2 acmag = 1
ac dec 40 10k 1G
let yo2 = -36*i(vrd2)
let to2 = yo2*v(xb2.nbd) / (1 - yo2*v(xb2.nbd))
let mo2 = db(to2)
let po2 = 180/pi*cph(to2)
meas ac fco2 when mo2=0 fall=1 > /dev/null
meas ac pho2 find po2 at=fco2 > /dev/null
set pho2v = "$&pho2"
set fco2v = "$&fco2"
alter IAC2 acmag = 0
* --- window closed
alter RTC1 = 1e12
alter RTC2 = 1e12
op
let vr = v(xb1.nbd)
alter vrg1 dc = $&vr
let vr = v(xb1.nd)
alter vrd1 dc = $&vr
let vr = v(xb2.nbd)
alter vrg2 dc = $&vr
let vr = v(xb2.nd)
alter vrd2 dc = $&vr
let stc = 0.5*(v(xb1.st) + v(xb2.st)) / v(vdd)
set stcv = "$&stc"
alter IAC1 acmag = 1
ac dec 40 10k 1G
let yc1 = -36*i(vrd1)
let tc1 = yc1*v(xb1.nbd) / (1 - yc1*v(xb1.nbd))
let mc1 = db(tc1)
let pc1 = 180/pi*cph(tc1)
meas ac fcc1 when mc1=0 fall=1 > /dev/null
meas ac phc1 find pc1 at=fcc1 > /dev/null
set phc1v = "$&phc1"
alter IAC1 acmag = 0
alter IAC2 acmag = 1
ac dec 40 10k 1G
let yc2 = -36*i(vrd2)
let tc2 = yc2*v(xb2.nbd) / (1 - yc2*v(xb2.nbd))
let mc2 = db(tc2)
let pc2 = 180/pi*cph(tc2)
meas ac fcc2 when mc2=0 fall=1 > /dev/null
meas ac phc2 find pc2 at=fcc2 > /dev/null
let pm_open_deg = 180 + $pho1v
let pm_closed_deg = 180 + $phc1v
let pm_open_dual_deg = 180 + $pho2v
let pm_closed_dual_deg = 180 + phc2
let pm_min_deg = min(min(pm_open_deg, pm_closed_deg), min(pm_open_dual_deg, pm_closed_dual_deg))
let fc_open_mhz = $fco1v/1e6
let fc_open_dual_mhz = $fco2v/1e6
let st_open = $stov
let st_closed = $stcv
echo "pm_open_deg = $&pm_open_deg"
echo "pm_closed_deg = $&pm_closed_deg"
echo "pm_open_dual_deg = $&pm_open_dual_deg"
echo "pm_closed_dual_deg = $&pm_closed_dual_deg"
echo "pm_min_deg = $&pm_min_deg"
echo "fc_open_mhz = $&fc_open_mhz"
echo "fc_open_dual_mhz = $&fc_open_dual_mhz"
echo "st_open = $&st_open"
echo "st_closed = $&st_closed"
.endc
.end
