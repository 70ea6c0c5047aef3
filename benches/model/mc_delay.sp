gustwake model fit, delay against overdrive: the whole macro in run mode at code 0
* Run by scripts/modelcheck.py at the run's corner (its header and netlist are prepended; the
* netlist holds the top, listed in the bench's cells: extracted once drawn).
* As the delay bench: -1 mV through the 350 ohm bridge for five cycles, then +L and -L for one
* cycle each at L = 1, 2, 4, 8, 16, 32 mV, each set on a falling edge and decided on the next
* rising edge.
*   td_up_Lmv_ns  CLK pin at VDD/2 to OUTP rising at VDD/2, +L after -L (or -1 mV)
*   td_dn_Lmv_ns  CLK pin at VDD/2 to OUTP falling at VDD/2, -L after +L
.include $ROOT/benches/include/fixtures.inc

VDD vdd 0 {vdd}
VDL vdl 0 {vdd}
VBR vbr 0 {vdd}
XIB vdd vbr ibias bench_ibias
VVD vd 0 pwl(0 -1m 237.4n -1m 237.6n 1m 287.4n 1m 287.6n -1m 337.4n -1m 337.6n 2m 387.4n 2m
+ 387.6n -2m 437.4n -2m 437.6n 4m 487.4n 4m 487.6n -4m 537.4n -4m 537.6n 8m 587.4n 8m 587.6n -8m
+ 637.4n -8m 637.6n 16m 687.4n 16m 687.6n -16m 737.4n -16m 737.6n 32m 787.4n 32m 787.6n -32m)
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
* The five cycles at -1 mV set the SR latch (OUTP = 0) before the first measured edge.
* Hazard: no .ic on an inner node; a flat extraction names it xdut.xlatch_q, and ngspice ignores
* an .ic on a node that is missing.

.control
save clk outp outn vd vdd
tran 20p 888n
let vh = 0.5*v(vdd)[0]
meas tran mc_up1 trig v(clk) val=$&vh rise=6 targ v(outp) val=$&vh rise=1 td=255n
meas tran mc_dn1 trig v(clk) val=$&vh rise=7 targ v(outp) val=$&vh fall=1 td=305n
meas tran mc_up2 trig v(clk) val=$&vh rise=8 targ v(outp) val=$&vh rise=1 td=355n
meas tran mc_dn2 trig v(clk) val=$&vh rise=9 targ v(outp) val=$&vh fall=1 td=405n
meas tran mc_up4 trig v(clk) val=$&vh rise=10 targ v(outp) val=$&vh rise=1 td=455n
meas tran mc_dn4 trig v(clk) val=$&vh rise=11 targ v(outp) val=$&vh fall=1 td=505n
meas tran mc_up8 trig v(clk) val=$&vh rise=12 targ v(outp) val=$&vh rise=1 td=555n
meas tran mc_dn8 trig v(clk) val=$&vh rise=13 targ v(outp) val=$&vh fall=1 td=605n
meas tran mc_up16 trig v(clk) val=$&vh rise=14 targ v(outp) val=$&vh rise=1 td=655n
meas tran mc_dn16 trig v(clk) val=$&vh rise=15 targ v(outp) val=$&vh fall=1 td=705n
meas tran mc_up32 trig v(clk) val=$&vh rise=16 targ v(outp) val=$&vh rise=1 td=755n
meas tran mc_dn32 trig v(clk) val=$&vh rise=17 targ v(outp) val=$&vh fall=1 td=805n
let td_up_1mv_ns = mc_up1*1e9
echo "td_up_1mv_ns = $&td_up_1mv_ns"
let td_dn_1mv_ns = mc_dn1*1e9
echo "td_dn_1mv_ns = $&td_dn_1mv_ns"
let td_up_2mv_ns = mc_up2*1e9
echo "td_up_2mv_ns = $&td_up_2mv_ns"
let td_dn_2mv_ns = mc_dn2*1e9
echo "td_dn_2mv_ns = $&td_dn_2mv_ns"
let td_up_4mv_ns = mc_up4*1e9
echo "td_up_4mv_ns = $&td_up_4mv_ns"
let td_dn_4mv_ns = mc_dn4*1e9
echo "td_dn_4mv_ns = $&td_dn_4mv_ns"
let td_up_8mv_ns = mc_up8*1e9
echo "td_up_8mv_ns = $&td_up_8mv_ns"
let td_dn_8mv_ns = mc_dn8*1e9
echo "td_dn_8mv_ns = $&td_dn_8mv_ns"
let td_up_16mv_ns = mc_up16*1e9
echo "td_up_16mv_ns = $&td_up_16mv_ns"
let td_dn_16mv_ns = mc_dn16*1e9
echo "td_dn_16mv_ns = $&td_dn_16mv_ns"
let td_up_32mv_ns = mc_up32*1e9
echo "td_up_32mv_ns = $&td_up_32mv_ns"
let td_dn_32mv_ns = mc_dn32*1e9
echo "td_dn_32mv_ns = $&td_dn_32mv_ns"
.endc
.end
