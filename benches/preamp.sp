gustwake preamp bench: bias + preamp + trim DAC at full code, loaded by the latch
* .op, .ac and .noise at full code (TS = 1, TM = 63, CAL = 0), the latch in reset as the load.
*   gain            differential DC gain at 1 kHz
*   bw_hz           its -3 dB frequency
*   noise_uv        output noise 1 kHz to 10 GHz over the gain (an estimate from .noise)
*   loads_trim_pct  share of that noise power from the loads and the trim path (post script
*                   benches/noise_share.py, by instance path)
*   tail_margin_mv  tail VDS less VDSAT, VDSAT from a bench replica of one tail unit (E sources
*                   copy VBT and the tail node, so renumbered extracted devices do not matter)
*   vcm_out_v       output common mode
*   noise_src_uv    noise_uv of a second copy behind the input switches and noisy 350 ohm sources
.include $ROOT/benches/include/fixtures.inc
.include $ROOT/benches/include/top_wiring.inc
VDD VDD 0 {vdd}
VBREF VBREF 0 {vdd}
VLOG VLOG 0 {vdd}
XIB VDD VBREF IBIAS bench_ibias
VD VD 0 dc 0 ac 1
XBR INP INN VD bench_bridge
* logic inputs through kit buffers on their own supply: PD=0 CLK=0 CAL=0 TS=1 TM=63
VHI hi 0 {vdd}
XBPD 0 0 0 VLOG VLOG PD sky130_fd_sc_hd__buf_2
XBCK 0 0 0 VLOG VLOG CLK sky130_fd_sc_hd__buf_2
XBCA 0 0 0 VLOG VLOG CAL sky130_fd_sc_hd__buf_2
XBTS hi 0 0 VLOG VLOG TS sky130_fd_sc_hd__buf_2
XBT5 hi 0 0 VLOG VLOG TM5 sky130_fd_sc_hd__buf_2
XBT4 hi 0 0 VLOG VLOG TM4 sky130_fd_sc_hd__buf_2
XBT3 hi 0 0 VLOG VLOG TM3 sky130_fd_sc_hd__buf_2
XBT2 hi 0 0 VLOG VLOG TM2 sky130_fd_sc_hd__buf_2
XBT1 hi 0 0 VLOG VLOG TM1 sky130_fd_sc_hd__buf_2
XBT0 hi 0 0 VLOG VLOG TM0 sky130_fd_sc_hd__buf_2
XBIAS VDD 0 IBIAS PD VBT VBD gustwake_bias
XPRE VDD 0 INP INN VBT OP ON gustwake_preamp
XTRIM VDD 0 VBD CAL TS TM5 TM4 TM3 TM2 TM1 TM0 OP ON gustwake_trimdac
XLAT VDD 0 OP ON CLK PD OUTP OUTN gustwake_latch
XLP OUTP 0 0 VDD VDD lp sky130_fd_sc_hd__inv_1
XLN OUTN 0 0 VDD VDD ln sky130_fd_sc_hd__inv_1
* the drawn top's wiring between the blocks
XWC OP ON INP INN VBT VDD 0 top_wiring_channel
XWL VBT VBD 0 top_wiring_lines
* Second copy, for noise_src_uv (review table, DR-7): the same blocks behind the input
* switches (CAL=0) and noisy 350 ohm source resistors from the same VD.
VCM2 cm2 0 0.9
ESP2 sp2 cm2 VD 0 0.5
ESN2 sn2 cm2 VD 0 -0.5
RSP2 sp2 INP2 350
RSN2 sn2 INN2 350
XIB2 VDD VBREF IBIAS2 bench_ibias
XSW2 VDD 0 INP2 INN2 CAL GP2 GN2 gustwake_inswitch
XBIAS2 VDD 0 IBIAS2 PD VBT2 VBD2 gustwake_bias
XPRE2 VDD 0 GP2 GN2 VBT2 OP2 ON2 gustwake_preamp
XTRIM2 VDD 0 VBD2 CAL TS TM5 TM4 TM3 TM2 TM1 TM0 OP2 ON2 gustwake_trimdac
XLAT2 VDD 0 OP2 ON2 CLK PD OUTP2 OUTN2 gustwake_latch
XLP2 OUTP2 0 0 VDD VDD lp2 sky130_fd_sc_hd__inv_1
XLN2 OUTN2 0 0 VDD VDD ln2 sky130_fd_sc_hd__inv_1
XWC2 OP2 ON2 GP2 GN2 VBT2 VDD 0 top_wiring_channel
XWL2 VBT2 VBD2 0 top_wiring_lines
* replica of one tail unit at the tail's VGS and VDS (bench part, for its VDSAT)
ERG rg 0 VBT 0 1
ERD rd 0 xpre.s 0 1
XREP rd rg 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.control
* --- operating point: output common mode and the tail's saturation margin
op
let vcm = (v(OP) + v(ON))/2
echo "vcm_out_v = $&vcm"
let vdst = v(xpre.s)
let vdsat_t = @m.xrep.msky130_fd_pr__nfet_01v8[vdsat]
let margin = 1000*(vdst - vdsat_t)
echo "tail_margin_mv = $&margin"
* --- differential gain at 1 kHz (the bridge's resistors carry no current: V(INP)-V(INN) = VD)
ac dec 10 1k 10G
let adiff = mag(v(OP) - v(ON))/mag(v(INP) - v(INN))
let a1k = adiff[0]
echo "gain = $&a1k"
set ga = "$&a1k"
let adiff2 = mag(v(OP2) - v(ON2))/mag(v(VD))
let a1k2 = adiff2[0]
set ga2 = "$&a1k2"
meas ac bw_hz when adiff=a1k/sqrt(2) fall=1
* --- noise, 1 kHz to 10 GHz, with per-device totals (noise2: a summary point per decade)
noise v(OP, ON) VD dec 20 1k 10G 1
setplot noise2
let nin = 1e6*onoise_total/$ga
echo "noise_uv = $&nin"
* every contribution, for the noise share (post script benches/noise_share.py, by instance path)
print all > noise_contrib.txt
* input-referred density of this run over the gain at 1 kHz, V/sqrt(Hz) (noise_density.txt)
setplot noise1
let in_density = onoise_spectrum/$ga
set wr_vecnames
wrdata noise_density.txt in_density
* the same noise through the input switches and the noisy source resistors
noise v(OP2, ON2) VD dec 20 1k 10G
setplot noise4
let nsrc = 1e6*onoise_total/$ga2
echo "noise_src_uv = $&nsrc"
.endc
.end
