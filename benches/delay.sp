gustwake delay bench: clock edge to decision with 1 mV at the pins, both polarities
* The macro in run mode at code 0, -1 mV then +1 mV then -1 mV through the 350 ohm bridge, each
* set on a falling edge, decided on the next rising edge. PD is low from the start, so the five
* decisions at -1 mV before the measured edge set the latch's SR stage (OUTP = 0): no initial
* condition on a node inside the macro, which a drawn and extracted top would not name alike.
*   tdelay_ns  CLK pin at VDD/2 to OUTP at VDD/2, worse of the rising (6th edge) and falling (8th)
.include $ROOT/benches/include/fixtures.inc

VDD vdd 0 {vdd}
VDL vdl 0 {vdd}
VBR vbr 0 {vdd}
XIB vdd vbr ibias bench_ibias
VVD vd 0 pwl(0 -1m 237.4n -1m 237.6n 1m 337.4n 1m 337.6n -1m)
XBR inp inn vd bench_bridge
VCK clksrc 0 pulse(0 {vdd} 12.5n 0.1n 0.1n 24.9n 50n)
XCKB clksrc 0 0 vdl vdl clk sky130_fd_sc_hd__buf_2
* Static controls through kit buffers: PD = 0, CAL = 0, TS = TM = 0
VLO lo 0 0
XBPD  lo 0 0 vdl vdl pd  sky130_fd_sc_hd__buf_2
XBCAL lo 0 0 vdl vdl cal sky130_fd_sc_hd__buf_2
XBTS  lo 0 0 vdl vdl ts  sky130_fd_sc_hd__buf_2
XBT5  lo 0 0 vdl vdl tm5 sky130_fd_sc_hd__buf_2
XBT4  lo 0 0 vdl vdl tm4 sky130_fd_sc_hd__buf_2
XBT3  lo 0 0 vdl vdl tm3 sky130_fd_sc_hd__buf_2
XBT2  lo 0 0 vdl vdl tm2 sky130_fd_sc_hd__buf_2
XBT1  lo 0 0 vdl vdl tm1 sky130_fd_sc_hd__buf_2
XBT0  lo 0 0 vdl vdl tm0 sky130_fd_sc_hd__buf_2
XDUT vdd 0 inp inn ibias clk pd cal ts tm5 tm4 tm3 tm2 tm1 tm0 outp outn gustwake
XLP outp 0 0 vdl vdl loadp sky130_fd_sc_hd__inv_1
XLN outn 0 0 vdl vdl loadn sky130_fd_sc_hd__inv_1

.control
save clk outp outn vd vdd
tran 20p 420n
let dl_vh = 0.5*v(vdd)[0]
meas tran dl_up trig v(clk) val=$&dl_vh rise=6 targ v(outp) val=$&dl_vh rise=1 td=260n
meas tran dl_dn trig v(clk) val=$&dl_vh rise=8 targ v(outp) val=$&dl_vh fall=1 td=360n
let tdelay_ns = dl_up*1e9
if dl_dn > dl_up
  let tdelay_ns = dl_dn*1e9
end
let tdelay_up_ns = dl_up*1e9
let tdelay_dn_ns = dl_dn*1e9
echo "tdelay_ns = $&tdelay_ns"
echo "tdelay_up_ns = $&tdelay_up_ns"
echo "tdelay_dn_ns = $&tdelay_dn_ns"
.endc
.end
