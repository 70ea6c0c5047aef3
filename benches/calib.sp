gustwake calib bench: threshold before trim and residual after calibration, in one transient
* The macro with mismatch and the logic in d_cosim; the controller (benches/cosim/calib_ctrl.v)
* finds the threshold at code 0 (+-20 mV, 12 steps), wakes the macro with calibration and finds it
* again (+-1 mV, 8 steps), one step a cycle, all in one transient.
*   raw_offset_mv       threshold at code 0, signed
*   residual_offset_mv  |threshold| after calibration (a search ending at +-1 mV: at least that)
*   residual_signed_mv  the same, signed
*   trim_code           the signed code found
* the logic and the controller (benches/cosim/calib_tb.v)
.model cb_tb d_cosim simulation="$ROOT/build/cosim/calib_tb.so"
ALOGIC [dclk ddec] [dpd dcal dt6 dt5 dt4 dt3 dt2 dt1 dt0 drdy ddone1 ddone2
+    v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0] cb_tb
.include $ROOT/benches/include/calib_run.inc
.end
