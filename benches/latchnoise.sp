gustwake latch-noise bench: the StrongARM's input-referred noise, estimated from .noise, over the preamp gain
* An estimate from .noise at one operating point of the integration phase, weighted by the
* integration window (doc/design.md, Latch noise estimate). Three parts share the supplies:
* 1. bias and preamp loaded by a latch in reset: the preamp's DC gain and output common mode;
* 2. a latch with CLK high, its a, b held at VDD and dp, dn at VDD - 0.4 V: the noise;
* 3. a latch clocked with 1 mV in: the integration time.
*   latch_in_uv   rms noise of the latch referred to OP - ON
*   gain_pre      the preamp's DC gain
*   referred_uv   latch_in_uv / gain_pre, at the macro's input
*   tint_ns       the integration time used

.include $ROOT/benches/include/fixtures.inc

VDD vdd 0 {vdd}
VSS vss 0 0
* bench supplies: the bias reference, the clock buffer
VBREF vbref 0 {vdd}
VBUF vbuf 0 {vdd}

* --- 1. preamp and its DC gain ---------------------------------------------------------------
VVD vd 0 0
XBR inp inn vd bench_bridge
XIB vdd vbref ibias bench_ibias
XBIAS vdd vss ibias vss vbt vbd gustwake_bias
XPRE vdd vss inp inn vbt op on gustwake_preamp
* the preamp's load: a latch held in reset (CLK low, PD low)
XLLOAD vdd vss op on vss vss lo1 lo2 gustwake_latch

* --- 2. the latch at the start of integration ------------------------------------------------
VCML cml 0 {vdd-0.5}
VID opn cml DC 0 AC 1
XLN vdd vss opn cml vdd vss nop non gustwake_latch
VSA vdd sa 0
VSB vdd sb 0
VHA sa xln.a 0
VHB sb xln.b 0
VHDP sa xln.dp 0.4
VHDN sb xln.dn 0.4
HA na 0 VSA 1
HB nb 0 VSB 1

* --- 3. the integration time -------------------------------------------------------------------
VCKI cki 0 PULSE(0 {vdd} 5n 0.1n 0.1n 24.9n 50n)
XBCK cki 0 0 vbuf vbuf ckt sky130_fd_sc_hd__buf_2
VIT opt cml DC 1m
XLT vdd vss opt cml ckt vss top ton gustwake_latch
XLTP top 0 0 vbuf vbuf ltp sky130_fd_sc_hd__inv_1
XLTN ton 0 0 vbuf vbuf ltn sky130_fd_sc_hd__inv_1
.ic v(xlt.q)=0 v(xlt.qb)={vdd}

.control
set num_threads=1
* 1. preamp gain and output common mode
dc VVD -1m 1m 1m
let vdf = v(op) - v(on)
let gp = (vdf[2] - vdf[0]) / 2m
let vcm = 0.5*(v(op)[1] + v(on)[1])
set gpv = "$&gp"
* 2 and 3 run on the preamp's common mode
alter VCML dc = $&vcm
* 3. integration time
tran 5p 15n
let vdd2 = v(vdd)[0]
let vh = 0.5*vdd2
let va = vdd2 - 0.4
let abm = 0.5*(v(xlt.a) + v(xlt.b))
let tck = 0
let tab = 1
meas tran tck when v(xlt.ck)=$&vh rise=1 > /dev/null
meas tran tab when abm=$&va fall=1 > /dev/null
let tint = tab - tck
set tintv = "$&tint"
* 2. noise at the start of integration: log points to 100 MHz, then linear
noise v(na,nb) VID dec 20 1k 100Meg
* the spectra are in the first of the two plots that each noise run makes
setplot noise1
let fl = frequency
let sl = inoise_spectrum^2
let wl = (sin(pi*fl*$tintv)/(pi*fl*$tintv))^2
let nl = length(fl)
let gl = sl*wl
let pl = mean((gl[0,nl-2] + gl[1,nl-1]) * (fl[1,nl-1] - fl[0,nl-2])) * (nl-1) / 2
set plv = "$&pl"
noise v(na,nb) VID lin 9951 100Meg 20G
setplot noise3
let fh = frequency
let sh = inoise_spectrum^2
let wh = (sin(pi*fh*$tintv)/(pi*fh*$tintv))^2
let nh = length(fh)
let gh = sh*wh
let ph = mean((gh[0,nh-2] + gh[1,nh-1]) * (fh[1,nh-1] - fh[0,nh-2])) * (nh-1) / 2
let lin_uv = sqrt($plv + ph)*1e6
let ref_uv = lin_uv / $gpv
let tint_ns = $tintv*1e9
let gp = $gpv
echo "latch_in_uv = $&lin_uv"
echo "gain_pre = $&gp"
echo "referred_uv = $&ref_uv"
echo "tint_ns = $&tint_ns"
.endc
.end
