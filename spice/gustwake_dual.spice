* gustwake_dual: two-channel top; one bias feeds two channels, each an input switch, a preamp, a
* trim DAC and a latch as in the single top (hand-written).
* VDD VSS supply; IBIAS 10 uA in; CLK 20 MHz; PD power-down, shared by both channels;
* per channel x = A, B: INP_x INN_x inputs; CAL_x calibration; TS_x TM5_x..TM0_x trim sign and
* magnitude; OUTP_x OUTN_x decision (OUTP_x = 1: INP_x > INN_x + threshold_x)
* Hazard: VBT and VBD are shared, so neither channel wakes alone; channel A's trim steps couple
* onto VBD and its latch onto VBT, which channel B sees as a threshold disturbance.
.subckt gustwake_dual VDD VSS IBIAS CLK PD
+ INP_A INN_A CAL_A TS_A TM5_A TM4_A TM3_A TM2_A TM1_A TM0_A OUTP_A OUTN_A
+ INP_B INN_B CAL_B TS_B TM5_B TM4_B TM3_B TM2_B TM1_B TM0_B OUTP_B OUTN_B
XBIAS VDD VSS IBIAS PD VBT VBD gustwake_bias

* --- channel A
XSW_A    VDD VSS INP_A INN_A CAL_A GP_A GN_A gustwake_inswitch
XPRE_A   VDD VSS GP_A GN_A VBT OP_A ON_A gustwake_preamp
XTRIM_A  VDD VSS VBD CAL_A TS_A TM5_A TM4_A TM3_A TM2_A TM1_A TM0_A OP_A ON_A gustwake_trimdac
XLATCH_A VDD VSS OP_A ON_A CLK PD OUTP_A OUTN_A gustwake_latch

* --- channel B
XSW_B    VDD VSS INP_B INN_B CAL_B GP_B GN_B gustwake_inswitch
XPRE_B   VDD VSS GP_B GN_B VBT OP_B ON_B gustwake_preamp
XTRIM_B  VDD VSS VBD CAL_B TS_B TM5_B TM4_B TM3_B TM2_B TM1_B TM0_B OP_B ON_B gustwake_trimdac
XLATCH_B VDD VSS OP_B ON_B CLK PD OUTP_B OUTN_B gustwake_latch

.ends gustwake_dual
