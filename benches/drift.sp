gustwake drift bench: the threshold with a code found at another corner, then calibrated here
* Run by scripts/drift.py, which writes drift_code.inc in the run folder: the sources xc6..xc0 of
* the code found by the calib bench at another corner for the same seed (TS, TM5..TM0 in volts).
* The calib bench's transient (benches/include/calib_run.inc) with that code as the override of its
* first wake-up: the first search finds the threshold the macro keeps if it is not calibrated
* again after the temperature has moved; the second wake-up calibrates here.
*   raw_offset_mv       threshold with the carried code, signed
*   residual_offset_mv  |threshold| after calibrating here
*   trim_code           the code found here
.include drift_code.inc
* the logic and the controller (benches/cosim/drift_tb.v), the carried code as the override
.model dr_tb d_cosim simulation="$ROOT/build/cosim/drift_tb.so"
ALOGIC [dclk ddec dx6 dx5 dx4 dx3 dx2 dx1 dx0] [dpd dcal dt6 dt5 dt4 dt3 dt2 dt1 dt0 drdy ddone1 ddone2
+    v15 v14 v13 v12 v11 v10 v9 v8 v7 v6 v5 v4 v3 v2 v1 v0] dr_tb
ACODE [xc6 xc5 xc4 xc3 xc2 xc1 xc0] [dx6 dx5 dx4 dx3 dx2 dx1 dx0] gw_adc
.include $ROOT/benches/include/calib_run.inc
.end
