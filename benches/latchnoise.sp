gustwake latch-noise bench: the StrongARM's input-referred noise, estimated from .noise, over the preamp gain
* An estimate from .noise at one operating point of the integration phase, weighted by the
* integration window (doc/design.md, Latch noise estimate), and at one of the reset phase: the
* noise that the precharge devices leave sampled on the integrating nodes as CLK rises.
* Four parts share the supplies:
* 1. bias and preamp loaded by a latch in reset: the preamp's DC gain and output common mode;
* 2. a latch with CLK high, its a, b held at VDD and dp, dn at VDD - 0.4 V: the noise;
* 3. latches clocked together: one with 1 mV in (the integration time), one with none, and two
*    with none but a charge of 0.1 fC drawn from a, or from dp, as ck rises: against the 1 mV
*    one, in a - b when regeneration has grown that one's difference to 20 mV, they give the
*    input that a volt sampled on a - b, or on dp - dn, stands for (ab_to_in, dd_to_in);
* 4. a latch in reset (CLK low, the precharge devices on): the sampled noise of a - b, dp - dn and
*    their sum (for the correlation), 1 kHz to 10 THz, and the nodes' capacitances from an
*    injected AC current; referred to OP - ON through ab_to_in and dd_to_in.
*   int_in_uv          integration noise referred to OP - ON
*   reset_in_uv        reset noise referred to OP - ON
*   latch_in_uv        both, root sum of squares
*   gain_pre           the preamp's DC gain
*   referred_int_uv    int_in_uv / gain_pre, at the macro's input
*   referred_reset_uv  reset_in_uv / gain_pre
*   referred_uv        latch_in_uv / gain_pre
*   tint_ns            the integration time used
*   ab_uv, dd_uv       rms sampled noise of a - b and dp - dn in reset
*   ab_to_in, dd_to_in input (OP - ON) per volt sampled on a - b, dp - dn
*   c_ab_ff, c_dd_ff   capacitance of a (mean of a and b) and of dp (mean of dp and dn) in reset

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
* the same latch with no input, and with 0.1 fC drawn from a, or from dp, as its ck passes 0.8 VDD
* (the precharge devices turning off); each on a clock buffer of its own, as XLT
XBC0 cki 0 0 vbuf vbuf ck0 sky130_fd_sc_hd__buf_2
XBCA cki 0 0 vbuf vbuf cka sky130_fd_sc_hd__buf_2
XBCD cki 0 0 vbuf vbuf ckd sky130_fd_sc_hd__buf_2
XL0 vdd vss cml cml ck0 vss t0p t0n gustwake_latch
XL0P t0p 0 0 vbuf vbuf l0p sky130_fd_sc_hd__inv_1
XL0N t0n 0 0 vbuf vbuf l0n sky130_fd_sc_hd__inv_1
XLQA vdd vss cml cml cka vss tap tan gustwake_latch
XLQAP tap 0 0 vbuf vbuf lqap sky130_fd_sc_hd__inv_1
XLQAN tan 0 0 vbuf vbuf lqan sky130_fd_sc_hd__inv_1
XLQD vdd vss cml cml ckd vss tdp tdn gustwake_latch
XLQDP tdp 0 0 vbuf vbuf lqdp sky130_fd_sc_hd__inv_1
XLQDN tdn 0 0 vbuf vbuf lqdn sky130_fd_sc_hd__inv_1
.ic v(xl0.q)=0 v(xl0.qb)={vdd} v(xlqa.q)=0 v(xlqa.qb)={vdd} v(xlqd.q)=0 v(xlqd.qb)={vdd}
BQA xlqa.a 0 I = 0.1f*ddt(0.5 + 0.5*tanh((v(xlqa.ck) - 0.8*{vdd})/0.02))
BQD xlqd.dp 0 I = 0.1f*ddt(0.5 + 0.5*tanh((v(xlqd.ck) - 0.8*{vdd})/0.02))

* --- 4. the latch in reset ---------------------------------------------------------------------
VIR opr cml DC 0 AC 1
XLR vdd vss opr cml vss vss ror ron gustwake_latch
.nodeset v(xlr.q)=0 v(xlr.qb)={vdd}
* AC currents into the integrating nodes, for their capacitance (AC 1 only in that analysis)
IQA 0 xlr.a DC 0 AC 0
IQB 0 xlr.b DC 0 AC 0
IQP 0 xlr.dp DC 0 AC 0
IQN 0 xlr.dn DC 0 AC 0
* the sampled differences and their sum, as noise outputs (noiseless controlled sources)
ERX rx 0 xlr.a xlr.b 1
ERY ry 0 xlr.dp xlr.dn 1
ERS rs rx xlr.dp xlr.dn 1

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
* each latch's a - b less the one with no input's; read where the 1 mV one's has reached 20 mV
let d0 = v(xl0.a) - v(xl0.b)
let dvin = abs(v(xlt.a) - v(xlt.b) - d0)
let dqa = v(xlqa.a) - v(xlqa.b) - d0
let dqd = v(xlqd.a) - v(xlqd.b) - d0
let dv1 = v(xlt.a) - v(xlt.b) - d0
meas tran t20 when dvin=20m rise=1 > /dev/null
meas tran dv1_20 find dv1 at=t20 > /dev/null
meas tran dqa_20 find dqa at=t20 > /dev/null
meas tran dqd_20 find dqd at=t20 > /dev/null
* input equivalent (V) of the 0.1 fC drawn from a and from dp
let vqa = 1m*dqa_20/dv1_20
let vqd = 1m*dqd_20/dv1_20
set vqav = "$&vqa"
set vqdv = "$&vqd"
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
let iin_uv = sqrt($plv + ph)*1e6
set iinv = "$&iin_uv"
* 4. reset: each node's capacitance at 1 GHz, then the sampled noise to 10 THz
alter VID acmag = 0
alter IQA acmag = 1
ac lin 1 1G 1G
let cqa = imag(1/v(xlr.a)) / (2*pi*1e9)
set cqav = "$&cqa"
alter IQA acmag = 0
alter IQB acmag = 1
ac lin 1 1G 1G
let cqb = imag(1/v(xlr.b)) / (2*pi*1e9)
set cqbv = "$&cqb"
alter IQB acmag = 0
alter IQP acmag = 1
ac lin 1 1G 1G
let cqp = imag(1/v(xlr.dp)) / (2*pi*1e9)
set cqpv = "$&cqp"
alter IQP acmag = 0
alter IQN acmag = 1
ac lin 1 1G 1G
let cqn = imag(1/v(xlr.dn)) / (2*pi*1e9)
set cqnv = "$&cqn"
alter IQN acmag = 0
noise v(rx) VIR dec 20 1k 10T
let vrx = onoise_total^2
set vrxv = "$&vrx"
noise v(ry) VIR dec 20 1k 10T
let vry = onoise_total^2
set vryv = "$&vry"
noise v(rs) VIR dec 20 1k 10T
let vrs = onoise_total^2
let cab = 0.5*($cqav + $cqbv)
let cdd = 0.5*($cqpv + $cqnv)
* a volt on a - b is a charge cab on a; 0.1 fC drawn from a stood for vqa at the input
let sab = $vqav * cab / 0.1f
let sdd = $vqdv * cdd / 0.1f
let rin2 = sab^2*$vrxv + sdd^2*$vryv + sab*sdd*(vrs - $vrxv - $vryv)
let rin_uv = sqrt(rin2) * 1e6
let lin_uv = sqrt($iinv^2 + rin_uv^2)
let iin_uv = $iinv
let ref_int_uv = iin_uv / $gpv
let ref_reset_uv = rin_uv / $gpv
let ref_uv = lin_uv / $gpv
let tint_ns = $tintv*1e9
let gp = $gpv
let ab_uv = sqrt($vrxv)*1e6
let dd_uv = sqrt($vryv)*1e6
let ab_to_in = sab
let dd_to_in = sdd
let c_ab_ff = cab*1e15
let c_dd_ff = cdd*1e15
echo "int_in_uv = $&iin_uv"
echo "reset_in_uv = $&rin_uv"
echo "latch_in_uv = $&lin_uv"
echo "gain_pre = $&gp"
echo "referred_int_uv = $&ref_int_uv"
echo "referred_reset_uv = $&ref_reset_uv"
echo "referred_uv = $&ref_uv"
echo "tint_ns = $&tint_ns"
echo "ab_uv = $&ab_uv"
echo "dd_uv = $&dd_uv"
echo "ab_to_in = $&ab_to_in"
echo "dd_to_in = $&dd_to_in"
echo "c_ab_ff = $&c_ab_ff"
echo "c_dd_ff = $&c_dd_ff"
.endc
.end
