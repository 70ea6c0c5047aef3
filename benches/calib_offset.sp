gustwake calib_offset bench: the calib bench with a large offset before trim, set by a bench current sink
* The calib bench (benches/calib.sp) with one bench part more: a kit NMOS mirror sinking ioff from
* one preamp output, OP for ioff > 0 (the threshold rises: a negative code nulls it), ON for
* ioff < 0; the other side's mirror carries no current and loads its output alike. 20 uA on OP sets
* about +12 mV at the input and 9 uA on ON about -7 mV, the macro's own offset included (ss_hot
* and ff_hot, doc/bigoffset.md), so the search keeps TM5 or TM4.
*   raw_offset_mv, residual_offset_mv, trim_code   as the calib bench
.param ioff=20u
* W/L = 4/2: long, so the current is ioff whatever the output voltage (about 1.2 V)
IOFP 0 dop {max(ioff, 0)}
IOFN 0 don {max(-ioff, 0)}
XMOFD1 dop dop 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOFP xdut.op dop 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOFD2 don don 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOFN xdut.on don 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the logic and the controller (benches/cosim/calib_tb.v)
.model cb_tb d_cosim simulation="$ROOT/build/cosim/calib_tb.so"
ALOGIC [dclk ddec] [dpd dcal dt6 dt5 dt4 dt3 dt2 dt1 dt0 drdy ddone1 ddone2
+    v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0] cb_tb
.include $ROOT/benches/include/calib_run.inc
.end
