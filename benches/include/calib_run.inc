* The calib bench's transient (benches/calib.sp): the macro, its harness, the input DAC, both
* searches and the figures. The deck that includes it instantiates the d_cosim model of the logic
* and the controller (ALOGIC: in [dclk ddec ...], out [dpd dcal dt6..dt0 drdy ddone1 ddone2
* v15..v0]) and may add bench parts around the macro.
.include $ROOT/benches/include/fixtures.inc
.include $ROOT/benches/include/harness.inc

VDD vdd 0 {vdd}
VDL vdl 0 {vdd}
VBR vbr 0 {vdd}
VCK clksrc 0 pulse(0 {vdd} 12.5n 0.1n 0.1n 24.9n 50n)

AVD [v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0] [a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4
+    a3 a2 a1 a0] gw_num
BVD vd 0 V = 1e-6*(-32768*V(a15) + 16384*V(a14) + 8192*V(a13) + 4096*V(a12) + 2048*V(a11)
+    + 1024*V(a10) + 512*V(a9) + 256*V(a8) + 128*V(a7) + 64*V(a6) + 32*V(a5) + 16*V(a4)
+    + 8*V(a3) + 4*V(a2) + 2*V(a1) + V(a0))
ADN [ddone1 ddone2] [ndone1 ndone2] gw_num

.control
save clk outp cal pd nrdy ntrim ndone1 ndone2 vd
* run until the second search has ended, then 30 ns more; the stop time leaves room for a settle
* count of up to 28 cycles at each wake-up
* largest step 0.1 ns: larger steps move the thresholds by tens of uV (doc/design.md, Benches)
stop when v(ndone2) > 0.5
tran 0.1n 8.5u
let cb_tend = time[length(time) - 1] + 30n
if v(ndone2)[length(time) - 1] > 0.5
  delete all
  stop when time > $&cb_tend
  resume
end
* each value is read 20 ns after its done flag rises, once the input has settled on it
meas tran cb_t1 when v(ndone1)=0.5 rise=1
meas tran cb_t2 when v(ndone2)=0.5 rise=1
let cb_r1 = cb_t1 + 20n
let cb_r2 = cb_t2 + 20n
meas tran cb_raw find v(vd) at=$&cb_r1
meas tran cb_res find v(vd) at=$&cb_r2
meas tran cb_code find v(ntrim) at=$&cb_r2
let raw_offset_mv = cb_raw*1e3
let residual_offset_mv = abs(cb_res)*1e3
let residual_signed_mv = cb_res*1e3
let trim_code = cb_code
echo "raw_offset_mv = $&raw_offset_mv"
echo "residual_offset_mv = $&residual_offset_mv"
echo "residual_signed_mv = $&residual_signed_mv"
echo "trim_code = $&trim_code"
.endc
