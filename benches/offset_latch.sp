offset_latch: the latch's offset at its own input, by a slow differential ramp
* The latch alone, OP/ON from the stand-in of the preamp outputs of the latch bench (5.1 kohm and
* 750 fF a side) at VDD - dcm, clocked at 20 MHz through a kit buffer, OUTP/OUTN loaded by kit
* inverters. dcm = 0.477 V is the preamp's output common mode at code 0 at ff_hot (offset_preamp's
* cm_drop_v: 0.501 V at tt, 0.487 at ss_cold, 0.602 at ss_hot); set another with --at dcm=V.
* OP - ON ramps from -30 to +30 mV over 300 clock periods (0.2 mV a decision); the figure is
* OP - ON at the rising edge before OUTP's first rise. Run with --samples for its spread; no row
* reads it.
*   lat_off_mv   the latch's offset (mV) at OP - ON
.param dcm=0.477
VDD vdd 0 {vdd}
VSS vss 0 0
VBUF vbuf 0 {vdd}
VCMR cmr 0 {vdd}
VCKI cki 0 PULSE(0 {vdd} 25n 0.1n 0.1n 24.9n 50n)
XBCK cki 0 0 vbuf vbuf clk sky130_fd_sc_hd__buf_2
VPDI pdi 0 0
XBPD pdi 0 0 vbuf vbuf pd sky130_fd_sc_hd__buf_2
VCM cm cmr {-dcm}
VHP opx cm PWL(0 -15m 15.025u 15m)
VHN onx cm PWL(0 15m 15.025u -15m)
RLP opx op 5.1k
RLN onx on 5.1k
CLP op 0 750f
CLN on 0 750f
XDUT vdd vss op on clk pd outp outn gustwake_latch
XLP outp 0 0 vbuf vbuf lp sky130_fd_sc_hd__inv_1
XLN outn 0 0 vbuf vbuf ln sky130_fd_sc_hd__inv_1
* OUTP starts low: the ramp starts below any offset
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
save vdd outp op on
* Hazard: the decision regenerates within a few hundred ps; at ngspice's default step (0.2 ns here)
* the schematic latch, which has no wiring capacitance, took isolated decisions 20 mV from its
* threshold. A 20 ps step holds every sample's figure within one ramp step of a 10 ps run.
tran 0.2n 15.05u 0 20p
let vh = 0.5*v(vdd)[0]
* the first two decisions left out: the latch starts from the operating point, and one run in
* twelve (schematic, ff_hot) took its first decision high at -30 mV
meas tran tx when v(outp)=vh rise=1 from=110n
let k = floor((tx - 25n)/50n)
let te = k*50n + 25n
let dv = v(op) - v(on)
meas tran dx find dv at=$&te
let lat_off_mv = dx*1e3
echo "lat_off_mv = $&lat_off_mv"
.endc
.end
