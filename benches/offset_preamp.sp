offset_preamp: the preamp's DC offset at code 0, with the bias and the trim DAC
* The preamp between the bench bridge and the trim DAC at code 0 (CAL, TS and TM5..TM0 low, every
* bit on VDD), biased by the macro's bias block; no clock, no latch. A DC sweep of the bridge's
* differential input finds where OP - ON crosses zero. Run with --samples for its spread; no row
* reads it.
*   pre_off_mv   the input (mV) at which OP = ON
*   cm_drop_v    VDD less the outputs' common mode at zero input: where the latch's offset is taken
.include $ROOT/benches/include/fixtures.inc

VDD VDD 0 {vdd}
VBREF VBREF 0 {vdd}
XIB VDD VBREF IBIAS bench_ibias
VD VD 0 dc 0
XBR INP INN VD bench_bridge
VPD PD 0 0
VLO LO 0 0
XBIAS VDD 0 IBIAS PD VBT VBD gustwake_bias
XPRE VDD 0 INP INN VBT OP ON gustwake_preamp
XTRIM VDD 0 VBD LO LO LO LO LO LO LO LO OP ON gustwake_trimdac

.control
set num_threads=1
dc VD -5m 5m 0.5m
let d = v(OP) - v(ON)
meas dc voff when d=0
let pre_off_mv = voff*1e3
echo "pre_off_mv = $&pre_off_mv"
let cm_drop_v = v(VDD)[10] - 0.5*(v(OP)[10] + v(ON)[10])
echo "cm_drop_v = $&cm_drop_v"
.endc
.end
