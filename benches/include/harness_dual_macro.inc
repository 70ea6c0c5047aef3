* The two-channel macro and its bench parts, shared by the decks of the two-channel top (bench parts
* only), as harness.inc is for the single top.
* The deck provides: supplies vdd (measured, VDD), vdl (bench logic, own supply) and vbr (bias
* reference); the clock source node clksrc; the bridges' differential inputs vda and vdb (volts);
* and a d_cosim instance of its bench's model (the two-channel logic, rtl/gustwake_cal_dual.sv,
* joined to the bench controller) reading dclk, ddeca and ddecb and driving the logic's outputs
* dpd dcal dta6..dta0 dtb6..dtb0 drdy.
* The harness provides: the macro XDUT, its bias current, two bridge sources, the clock buffer, kit
* buffers from the logic to the macro's pins, kit gates loading every OUTP and OUTN, the digital
* clock dclk and decisions ddeca and ddecb, and ready, cal and both trim codes as numbers (nrdy,
* ncal, ntrima, ntrimb) for the measurements.

* Bias current from a kit PMOS mirror whose output device hangs on the measured VDD.
XIB vdd vbr ibias bench_ibias
* Bridges: 0.9 V common mode, 350 ohm a side.
XBRA inp_a inn_a vda bench_bridge
XBRB inp_b inn_b vdb bench_bridge
* Clock: a kit buffer on the bench logic supply drives the macro's CLK pin.
XCKB clksrc 0 0 vdl vdl clk sky130_fd_sc_hd__buf_2

* --- Bridges between the analog bench and the co-simulated logic (models built by make cosim) ----
.model gw_adc adc_bridge in_low=0.9 in_high=0.9
.model gw_dac dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model gw_num dac_bridge out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n
ACKD [clksrc] [dclk] gw_adc
ADEC [outp_a outp_b] [ddeca ddecb] gw_adc

* Logic outputs to the macro: bridge to analog, then kit buffers on the bench logic supply, so the
* macro sees real edges and their supply current is not counted in VDD. One cal drives both
* channels' CAL pins, each through its own buffer.
ALOG [dpd dcal dta6 dta5 dta4 dta3 dta2 dta1 dta0 dtb6 dtb5 dtb4 dtb3 dtb2 dtb1 dtb0]
+    [lpd lcal la6 la5 la4 la3 la2 la1 la0 lb6 lb5 lb4 lb3 lb2 lb1 lb0] gw_dac
XBPD   lpd  0 0 vdl vdl pd    sky130_fd_sc_hd__buf_2
XBCALA lcal 0 0 vdl vdl cal_a sky130_fd_sc_hd__buf_2
XBTSA  la6  0 0 vdl vdl ts_a  sky130_fd_sc_hd__buf_2
XBT5A  la5  0 0 vdl vdl tm5_a sky130_fd_sc_hd__buf_2
XBT4A  la4  0 0 vdl vdl tm4_a sky130_fd_sc_hd__buf_2
XBT3A  la3  0 0 vdl vdl tm3_a sky130_fd_sc_hd__buf_2
XBT2A  la2  0 0 vdl vdl tm2_a sky130_fd_sc_hd__buf_2
XBT1A  la1  0 0 vdl vdl tm1_a sky130_fd_sc_hd__buf_2
XBT0A  la0  0 0 vdl vdl tm0_a sky130_fd_sc_hd__buf_2
XBCALB lcal 0 0 vdl vdl cal_b sky130_fd_sc_hd__buf_2
XBTSB  lb6  0 0 vdl vdl ts_b  sky130_fd_sc_hd__buf_2
XBT5B  lb5  0 0 vdl vdl tm5_b sky130_fd_sc_hd__buf_2
XBT4B  lb4  0 0 vdl vdl tm4_b sky130_fd_sc_hd__buf_2
XBT3B  lb3  0 0 vdl vdl tm3_b sky130_fd_sc_hd__buf_2
XBT2B  lb2  0 0 vdl vdl tm2_b sky130_fd_sc_hd__buf_2
XBT1B  lb1  0 0 vdl vdl tm1_b sky130_fd_sc_hd__buf_2
XBT0B  lb0  0 0 vdl vdl tm0_b sky130_fd_sc_hd__buf_2
* ready and cal as numbers for the measurements (volts = value)
ARDY [drdy dcal] [nrdy ncal] gw_num
* signed trim codes t = (2*TS - 1) * TM, in volts
BTRIMA ntrima 0 V = (2*(V(la6) > 0.5*{vdd}) - 1) * ((V(la5) > 0.5*{vdd})*32 + (V(la4) > 0.5*{vdd})*16
+    + (V(la3) > 0.5*{vdd})*8 + (V(la2) > 0.5*{vdd})*4 + (V(la1) > 0.5*{vdd})*2 + (V(la0) > 0.5*{vdd}))
BTRIMB ntrimb 0 V = (2*(V(lb6) > 0.5*{vdd}) - 1) * ((V(lb5) > 0.5*{vdd})*32 + (V(lb4) > 0.5*{vdd})*16
+    + (V(lb3) > 0.5*{vdd})*8 + (V(lb2) > 0.5*{vdd})*4 + (V(lb1) > 0.5*{vdd})*2 + (V(lb0) > 0.5*{vdd}))

* --- The macro and its loads ---------------------------------------------------------------------
XDUT vdd 0 ibias clk pd
+    inp_a inn_a cal_a ts_a tm5_a tm4_a tm3_a tm2_a tm1_a tm0_a outp_a outn_a
+    inp_b inn_b cal_b ts_b tm5_b tm4_b tm3_b tm2_b tm1_b tm0_b outp_b outn_b gustwake_dual
XLPA outp_a 0 0 vdl vdl loadpa sky130_fd_sc_hd__inv_1
XLNA outn_a 0 0 vdl vdl loadna sky130_fd_sc_hd__inv_1
XLPB outp_b 0 0 vdl vdl loadpb sky130_fd_sc_hd__inv_1
XLNB outn_b 0 0 vdl vdl loadnb sky130_fd_sc_hd__inv_1
* No initial condition on a node inside the macro (a drawn top is one flat extraction): the latches'
* SR stages are set by their first decisions after the logic releases PD, many cycles before the
* first decision that any deck reads.
