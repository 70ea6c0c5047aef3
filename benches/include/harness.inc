* Whole-macro harness shared by the function, calib and power decks (bench parts only).
* The deck provides: supplies vdd (measured, VDD), vdl (bench logic, own supply) and vbr (bias
* reference); the clock source node clksrc; the differential input control node vd (volts); and a
* d_cosim instance of its bench's model (the calibration logic, rtl/gustwake_cal.sv, joined to the
* bench controller) reading dclk and ddec and driving the logic's outputs dpd dcal dt6..dt0 drdy.
* The harness provides: the macro XDUT, its bias current, bridge source, clock buffer, kit buffers
* from the logic to the macro's pins, kit gates loading OUTP and OUTN, the digital clock dclk and
* decision ddec, and ready and the trim code as numbers (nrdy, ntrim) for the measurements.

* Bias current from a kit PMOS mirror whose output device hangs on the measured VDD.
XIB vdd vbr ibias bench_ibias
* Bridge: 0.9 V common mode, 350 ohm a side.
XBR inp inn vd bench_bridge
* Clock: a kit buffer on the bench logic supply drives the macro's CLK pin.
XCKB clksrc 0 0 vdl vdl clk sky130_fd_sc_hd__buf_2

* --- Bridges between the analog bench and the co-simulated logic (models built by make cosim) ----
.model gw_adc adc_bridge in_low=0.9 in_high=0.9
.model gw_dac dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model gw_num dac_bridge out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n
ACKD [clksrc] [dclk] gw_adc
ADEC [outp] [ddec] gw_adc
* Logic outputs to the macro: bridge to analog, then kit buffers on the bench logic supply, so the
* macro sees real edges and their supply current is not counted in VDD.
ALOG [dpd dcal dt6 dt5 dt4 dt3 dt2 dt1 dt0] [lpd lcal lt6 lt5 lt4 lt3 lt2 lt1 lt0] gw_dac
XBPD  lpd  0 0 vdl vdl pd  sky130_fd_sc_hd__buf_2
XBCAL lcal 0 0 vdl vdl cal sky130_fd_sc_hd__buf_2
XBTS  lt6  0 0 vdl vdl ts  sky130_fd_sc_hd__buf_2
XBT5  lt5  0 0 vdl vdl tm5 sky130_fd_sc_hd__buf_2
XBT4  lt4  0 0 vdl vdl tm4 sky130_fd_sc_hd__buf_2
XBT3  lt3  0 0 vdl vdl tm3 sky130_fd_sc_hd__buf_2
XBT2  lt2  0 0 vdl vdl tm2 sky130_fd_sc_hd__buf_2
XBT1  lt1  0 0 vdl vdl tm1 sky130_fd_sc_hd__buf_2
XBT0  lt0  0 0 vdl vdl tm0 sky130_fd_sc_hd__buf_2
* ready and the code as numbers for the measurements (volts = value)
ARDY [drdy] [nrdy] gw_num
* signed trim code t = (2*TS - 1) * TM, in volts
BTRIM ntrim 0 V = (2*(V(lt6) > 0.5*{vdd}) - 1) * ((V(lt5) > 0.5*{vdd})*32 + (V(lt4) > 0.5*{vdd})*16
+    + (V(lt3) > 0.5*{vdd})*8 + (V(lt2) > 0.5*{vdd})*4 + (V(lt1) > 0.5*{vdd})*2 + (V(lt0) > 0.5*{vdd}))

* --- The macro and its loads ---------------------------------------------------------------------
XDUT vdd 0 inp inn ibias clk pd cal ts tm5 tm4 tm3 tm2 tm1 tm0 outp outn gustwake
XLP outp 0 0 vdl vdl loadp sky130_fd_sc_hd__inv_1
XLN outn 0 0 vdl vdl loadn sky130_fd_sc_hd__inv_1
* No initial condition on a node inside the macro (a drawn top is one flat extraction): the latch's
* SR stage is set by its first decisions after the logic releases PD, many cycles before the first
* decision that any deck reads.
