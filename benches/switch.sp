* switch: on-resistance of the input switches at 0.9 V in both CAL states, and the open switch's leakage
*
* gustwake_inswitch between the bench bridge (0.9 V common mode, 350 ohm arms) and the pair's gate
* load. CAL reaches the block through a kit buffer on a supply of its own. A 10 uA bench sink on GP
* and on GN draws a test current through the closed switches; each on-resistance is the voltage
* across its switch over the current through it (operating points, one per state):
*   CAL = 0: S1 (INP-GP) carries GP's sink, S2 (INN-GN) GN's sink      -> ron_inp_ohm, ron_inn_ohm
*   CAL = 1: S3 (GP-GN) carries GN's sink (S2 open)                   -> ron_short_ohm
*   CAL = 1, VD = 0.1 V: the INN pin current is the open S2's leakage -> ileak_off_na
* The 10 uA sinks move the nodes by a few mV, so every switch is measured at 0.9 V.
* A transient (test sinks off) then toggles CAL through the buffer: the block's static VDD current
* with CAL = 0 (the state the switches hold in power-down) and with CAL = 1, and the charge that
* each pin draws from the bridge over each CAL edge (the switches' net injection, in fC):
*   qrise_inp_fc, qrise_inn_fc   CAL rising (S2 opens, S3 closes)
*   qfall_inp_fc, qfall_inn_fc   CAL falling
* and the break before make on CAL rising: bbm_ns, S2's last gate (CALD) at VDD/2 to S3's first
* gate (CALE) at VDD/2; positive means S2 opens before S3 closes.

.include $ROOT/benches/include/fixtures.inc

.param calx=0 vdx=0 itest=10u

VDD vdd 0 {vdd}
VBUF vbuf 0 {vdd}

* the bridge; VMINN and VMINP carry the pin currents
VVD vd 0 {vdx}
XBR inpb innb vd bench_bridge
VMINP inpb inp 0
VMINN innb inn 0

* CAL through a kit buffer on its own supply (VBUF); calx selects its level in the operating points
* DC level for the operating points; in the transient, CAL low to 100 ns, high to 200 ns, low after
VCALIN calin 0 DC {calx*vdd} PULSE(0 {vdd} 100n 0.2n 0.2n 100n 400n)
XBCAL calin 0 0 vbuf vbuf cal sky130_fd_sc_hd__buf_2

XDUT vdd 0 inp inn cal gp gn gustwake_inswitch

* the preamp pair's gate load (75 fF a side, the middle of the 50 to 100 fF the pair presents)
CLGP gp 0 75f
CLGN gn 0 75f

* the block's VDD current as a voltage in nA (1 V per nA): a bench readout, no load on VDD
FIDD 0 nidd VDD -1
RIDD nidd 0 1e9

* test-current sinks (bench parts)
IGP gp 0 {itest}
IGN gn 0 {itest}

.control
set num_threads=1
* CAL = 0, VD = 0 (ngspice variables carry each figure from one operating point's plot to the next)
alterparam calx=0
alterparam vdx=0
reset
op
let r1 = (v(inp) - v(gp)) / 10e-6
let r2 = (v(inn) - v(gn)) / 10e-6
set ron_inp = $&r1
set ron_inn = $&r2
* CAL = 1, VD = 0
alterparam calx=1
reset
op
let r3 = (v(gp) - v(gn)) / 10e-6
set ron_short = $&r3
* CAL = 1, VD = 0.1 V: INN at 0.85 V, GN at INP's 0.95 V
alterparam vdx=0.1
reset
op
let il = abs(i(vminn)) * 1e9
let ra = $ron_inp
let rb = $ron_inn
let rc = $ron_short
let rmax = ra
if rb > rmax
  let rmax = rb
end
if rc > rmax
  let rmax = rc
end
echo "ron_inp_ohm = $ron_inp"
echo "ron_inn_ohm = $ron_inn"
echo "ron_short_ohm = $ron_short"
echo "ron_max_ohm = $&rmax"
echo "ileak_off_na = $&il"
* transient: CAL 0 -> 1 -> 0 through the buffer, VD = 0, no test current
alterparam calx=0
alterparam vdx=0
alterparam itest=0
reset
tran 0.05n 300n
meas tran idd_cal0_na avg v(nidd) from=60n to=100n
meas tran idd_cal1_na avg v(nidd) from=160n to=200n
let vh = 0.5*v(vdd)[0]
meas tran tcd when v(xdut.cald)=vh rise=1 > /dev/null
meas tran tce when v(xdut.cale)=vh fall=1 > /dev/null
let bbm_ns = 1e9*(tce - tcd)
echo "bbm_ns = $&bbm_ns"
meas tran qrp integ i(vminp) from=95n to=150n > /dev/null
meas tran qrn integ i(vminn) from=95n to=150n > /dev/null
meas tran qfp integ i(vminp) from=195n to=250n > /dev/null
meas tran qfn integ i(vminn) from=195n to=250n > /dev/null
let qrise_inp_fc = 1e15*qrp
let qrise_inn_fc = 1e15*qrn
let qfall_inp_fc = 1e15*qfp
let qfall_inn_fc = 1e15*qfn
echo "qrise_inp_fc = $&qrise_inp_fc"
echo "qrise_inn_fc = $&qrise_inn_fc"
echo "qfall_inp_fc = $&qfall_inp_fc"
echo "qfall_inn_fc = $&qfall_inn_fc"
.endc
.end
