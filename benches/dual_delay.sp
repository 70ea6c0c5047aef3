gustwake dual delay bench: clock edge to decision with 1 mV at both channels, both polarities
* The two-channel macro in run mode at code 0 on both channels, each at -1 mV then +1 mV then
* -1 mV through its own 350 ohm bridge, set on the same falling edges, decided on the same rising
* edges. PD is low from the start, so the five decisions at -1 mV before the first measured edge
* set both latches' SR stages (OUTP = 0): no initial condition on a node inside the macro.
*   tdelay_ns  CLK pin at VDD/2 to OUTP_x at VDD/2, worst of both channels, rising (6th edge) and
*              falling (8th)
*   tdelay_a_up_ns, tdelay_a_dn_ns, tdelay_b_up_ns, tdelay_b_dn_ns  each channel and edge
.include $ROOT/benches/include/fixtures.inc

VDD vdd 0 {vdd}
VDL vdl 0 {vdd}
VBR vbr 0 {vdd}
XIB vdd vbr ibias bench_ibias
VVD vd 0 pwl(0 -1m 237.4n -1m 237.6n 1m 337.4n 1m 337.6n -1m)
XBRA inp_a inn_a vd bench_bridge
XBRB inp_b inn_b vd bench_bridge
VCK clksrc 0 pulse(0 {vdd} 12.5n 0.1n 0.1n 24.9n 50n)
XCKB clksrc 0 0 vdl vdl clk sky130_fd_sc_hd__buf_2
* Static controls through kit buffers: PD = 0; CAL = 0, TS = TM = 0 on both channels
VLO lo 0 0
XBPD   lo 0 0 vdl vdl pd    sky130_fd_sc_hd__buf_2
XBCALA lo 0 0 vdl vdl cal_a sky130_fd_sc_hd__buf_2
XBTSA  lo 0 0 vdl vdl ts_a  sky130_fd_sc_hd__buf_2
XBT5A  lo 0 0 vdl vdl tm5_a sky130_fd_sc_hd__buf_2
XBT4A  lo 0 0 vdl vdl tm4_a sky130_fd_sc_hd__buf_2
XBT3A  lo 0 0 vdl vdl tm3_a sky130_fd_sc_hd__buf_2
XBT2A  lo 0 0 vdl vdl tm2_a sky130_fd_sc_hd__buf_2
XBT1A  lo 0 0 vdl vdl tm1_a sky130_fd_sc_hd__buf_2
XBT0A  lo 0 0 vdl vdl tm0_a sky130_fd_sc_hd__buf_2
XBCALB lo 0 0 vdl vdl cal_b sky130_fd_sc_hd__buf_2
XBTSB  lo 0 0 vdl vdl ts_b  sky130_fd_sc_hd__buf_2
XBT5B  lo 0 0 vdl vdl tm5_b sky130_fd_sc_hd__buf_2
XBT4B  lo 0 0 vdl vdl tm4_b sky130_fd_sc_hd__buf_2
XBT3B  lo 0 0 vdl vdl tm3_b sky130_fd_sc_hd__buf_2
XBT2B  lo 0 0 vdl vdl tm2_b sky130_fd_sc_hd__buf_2
XBT1B  lo 0 0 vdl vdl tm1_b sky130_fd_sc_hd__buf_2
XBT0B  lo 0 0 vdl vdl tm0_b sky130_fd_sc_hd__buf_2
XDUT vdd 0 ibias clk pd
+    inp_a inn_a cal_a ts_a tm5_a tm4_a tm3_a tm2_a tm1_a tm0_a outp_a outn_a
+    inp_b inn_b cal_b ts_b tm5_b tm4_b tm3_b tm2_b tm1_b tm0_b outp_b outn_b gustwake_dual
XLPA outp_a 0 0 vdl vdl loadpa sky130_fd_sc_hd__inv_1
XLNA outn_a 0 0 vdl vdl loadna sky130_fd_sc_hd__inv_1
XLPB outp_b 0 0 vdl vdl loadpb sky130_fd_sc_hd__inv_1
XLNB outn_b 0 0 vdl vdl loadnb sky130_fd_sc_hd__inv_1

.control
save clk outp_a outp_b vd vdd
tran 20p 420n
let dd_vh = 0.5*v(vdd)[0]
meas tran dd_aup trig v(clk) val=$&dd_vh rise=6 targ v(outp_a) val=$&dd_vh rise=1 td=260n
meas tran dd_adn trig v(clk) val=$&dd_vh rise=8 targ v(outp_a) val=$&dd_vh fall=1 td=360n
meas tran dd_bup trig v(clk) val=$&dd_vh rise=6 targ v(outp_b) val=$&dd_vh rise=1 td=260n
meas tran dd_bdn trig v(clk) val=$&dd_vh rise=8 targ v(outp_b) val=$&dd_vh fall=1 td=360n
let tdelay_a_up_ns = dd_aup*1e9
let tdelay_a_dn_ns = dd_adn*1e9
let tdelay_b_up_ns = dd_bup*1e9
let tdelay_b_dn_ns = dd_bdn*1e9
let tdelay_ns = tdelay_a_up_ns
if tdelay_a_dn_ns > tdelay_ns
  let tdelay_ns = tdelay_a_dn_ns
end
if tdelay_b_up_ns > tdelay_ns
  let tdelay_ns = tdelay_b_up_ns
end
if tdelay_b_dn_ns > tdelay_ns
  let tdelay_ns = tdelay_b_dn_ns
end
echo "tdelay_ns = $&tdelay_ns"
echo "tdelay_a_up_ns = $&tdelay_a_up_ns"
echo "tdelay_a_dn_ns = $&tdelay_a_dn_ns"
echo "tdelay_b_up_ns = $&tdelay_b_up_ns"
echo "tdelay_b_dn_ns = $&tdelay_b_dn_ns"
.endc
.end
