* gustwake: calibrated low-noise clocked comparator macro; the top wires the five blocks.
* VDD VSS supply; INP INN inputs; IBIAS 10 uA in; CLK 20 MHz; PD power-down; CAL calibration;
* TS TM5..TM0 trim sign and magnitude; OUTP OUTN decision (OUTP = 1: INP > INN + threshold)
.subckt gustwake VDD VSS INP INN IBIAS CLK PD CAL TS TM5 TM4 TM3 TM2 TM1 TM0 OUTP OUTN
XBIAS  VDD VSS IBIAS PD VBT VBD gustwake_bias
XSW    VDD VSS INP INN CAL GP GN gustwake_inswitch
XPRE   VDD VSS GP GN VBT OP ON gustwake_preamp
XTRIM  VDD VSS VBD CAL TS TM5 TM4 TM3 TM2 TM1 TM0 OP ON gustwake_trimdac
XLATCH VDD VSS OP ON CLK PD OUTP OUTN gustwake_latch
.ends gustwake
