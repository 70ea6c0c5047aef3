gustwake dual_calib bench: both channels' thresholds before trim and after calibration, two-channel macro with mismatch
* The two-channel macro with mismatch and its logic in d_cosim at hyst = 0; the calib bench's
* controller once a channel, in lockstep (benches/cosim/dual_calib_tb.v): wake with trim_ovr = 1
* and both override codes 0, search each channel's threshold (+-20 mV, 12 steps), power down, wake
* and calibrate both, search each residual (+-1 mV, 8 steps); one step a cycle, each channel on its
* own bridge, all in one transient.
*   raw_offset_a_mv     channel A's threshold at code 0, signed
*   raw_offset_b_mv     the same, channel B
*   residual_a_mv       |threshold| of A after calibration (a search ending at +-1 mV: at least that)
*   residual_b_mv       the same, channel B
*   residual_offset_mv  the larger of the two
*   trim_code_a         the signed code found, channel A
*   trim_code_b         the same, channel B
.include $ROOT/benches/include/fixtures.inc
.include $ROOT/benches/include/harness_dual_macro.inc

VDD vdd 0 {vdd}
VDL vdl 0 {vdd}
VBR vbr 0 {vdd}
VCK clksrc 0 pulse(0 {vdd} 12.5n 0.1n 0.1n 24.9n 50n)

* the logic and the two controllers (benches/cosim/dual_calib_tb.v)
.model dc_tb d_cosim simulation="$ROOT/build/cosim/dual_calib_tb.so"
ALOGIC [dclk ddeca ddecb] [va15 va14 va13 va12 va11 va10 va9 va8 va7 va6 va5 va4 va3 va2 va1 va0
+    vb15 vb14 vb13 vb12 vb11 vb10 vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0
+    dpd dcal dta6 dta5 dta4 dta3 dta2 dta1 dta0 dtb6 dtb5 dtb4 dtb3 dtb2 dtb1 dtb0 drdy
+    ddone1 ddone2] dc_tb
* Bridge inputs vda and vdb (volts): the controllers' signed inputs (uV) through bench DACs
AVDA [va15 va14 va13 va12 va11 va10 va9 va8 va7 va6 va5 va4 va3 va2 va1 va0]
+    [aa15 aa14 aa13 aa12 aa11 aa10 aa9 aa8 aa7 aa6 aa5 aa4 aa3 aa2 aa1 aa0] gw_num
BVDA vda 0 V = 1e-6*(-32768*V(aa15) + 16384*V(aa14) + 8192*V(aa13) + 4096*V(aa12) + 2048*V(aa11)
+    + 1024*V(aa10) + 512*V(aa9) + 256*V(aa8) + 128*V(aa7) + 64*V(aa6) + 32*V(aa5) + 16*V(aa4)
+    + 8*V(aa3) + 4*V(aa2) + 2*V(aa1) + V(aa0))
AVDB [vb15 vb14 vb13 vb12 vb11 vb10 vb9 vb8 vb7 vb6 vb5 vb4 vb3 vb2 vb1 vb0]
+    [ab15 ab14 ab13 ab12 ab11 ab10 ab9 ab8 ab7 ab6 ab5 ab4 ab3 ab2 ab1 ab0] gw_num
BVDB vdb 0 V = 1e-6*(-32768*V(ab15) + 16384*V(ab14) + 8192*V(ab13) + 4096*V(ab12) + 2048*V(ab11)
+    + 1024*V(ab10) + 512*V(ab9) + 256*V(ab8) + 128*V(ab7) + 64*V(ab6) + 32*V(ab5) + 16*V(ab4)
+    + 8*V(ab3) + 4*V(ab2) + 2*V(ab1) + V(ab0))
ADN [ddone1 ddone2] [ndone1 ndone2] gw_num

.control
save ntrima ntrimb ndone1 ndone2 vda vdb
* run until both second searches have ended, then 30 ns more; the stop time leaves room for a
* settle count of up to 28 cycles at each wake-up
* largest step 0.1 ns, as the calib bench: larger steps move the thresholds by tens of uV (design
* description, Benches)
stop when v(ndone2) > 0.5
tran 0.1n 8.5u
let dc_tend = time[length(time) - 1] + 30n
if v(ndone2)[length(time) - 1] > 0.5
  delete all
  stop when time > $&dc_tend
  resume
end
* each value is read 20 ns after its done flag rises, once the inputs have settled on it
meas tran dc_t1 when v(ndone1)=0.5 rise=1
meas tran dc_t2 when v(ndone2)=0.5 rise=1
let dc_r1 = dc_t1 + 20n
let dc_r2 = dc_t2 + 20n
meas tran dc_raw_a find v(vda) at=$&dc_r1
meas tran dc_raw_b find v(vdb) at=$&dc_r1
meas tran dc_res_a find v(vda) at=$&dc_r2
meas tran dc_res_b find v(vdb) at=$&dc_r2
meas tran dc_code_a find v(ntrima) at=$&dc_r2
meas tran dc_code_b find v(ntrimb) at=$&dc_r2
let raw_offset_a_mv = dc_raw_a*1e3
let raw_offset_b_mv = dc_raw_b*1e3
let residual_a_mv = abs(dc_res_a)*1e3
let residual_b_mv = abs(dc_res_b)*1e3
let residual_offset_mv = residual_a_mv
if residual_b_mv > residual_a_mv
  let residual_offset_mv = residual_b_mv
end
let trim_code_a = dc_code_a
let trim_code_b = dc_code_b
echo "raw_offset_a_mv = $&raw_offset_a_mv"
echo "raw_offset_b_mv = $&raw_offset_b_mv"
echo "residual_a_mv = $&residual_a_mv"
echo "residual_b_mv = $&residual_b_mv"
echo "residual_offset_mv = $&residual_offset_mv"
echo "trim_code_a = $&trim_code_a"
echo "trim_code_b = $&trim_code_b"
.endc
.end
