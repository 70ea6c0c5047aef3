* gustwake: calibrated low-noise clocked comparator macro; the top wires the five blocks.
* VDD VSS supply; INP INN inputs; IBIAS 10 uA in; CLK 20 MHz; PD power-down; CAL calibration;
* TS TM5..TM0 trim sign and magnitude; OUTP OUTN decision (OUTP = 1: INP > INN + threshold)
.subckt gustwake VDD VSS INP INN IBIAS CLK PD CAL TS TM5 TM4 TM3 TM2 TM1 TM0 OUTP OUTN
XBIAS  VDD VSS IBIAS PD VBT VBD gustwake_bias
XSW    VDD VSS INP INN CAL GP GN gustwake_inswitch
XPRE   VDD VSS GP GN VBT OP ON gustwake_preamp
XTRIM  VDD VSS VBD CAL TS TM5 TM4 TM3 TM2 TM1 TM0 OP ON gustwake_trimdac
XLATCH VDD VSS OP ON CLK PD OUTP OUTN gustwake_latch

* --- wires between the blocks (estimates that the leaves held before they were drawn)
* estimated wire load, dropped when the top is drawn: pin INP to S1, about 30 um of metal 2
CWINP INP VSS 5f
* estimated wire load, dropped when the top is drawn: pin INN to S2, about 30 um of metal 2
CWINN INN VSS 5f
* estimated wire load, dropped when the top is drawn: S1/S3 to the pair's gate, about 20 um
CWGP GP VSS 3f
* estimated wire load, dropped when the top is drawn: S2/S3 to the pair's gate, about 20 um
CWGN GN VSS 3f
* estimated wire load, dropped when the top is drawn: the trim DAC's switches to the preamp
CWOP OP VSS 5f
* estimated wire load, dropped when the top is drawn: the trim DAC's switches to the preamp
CWON ON VSS 5f
* estimated wire load, dropped when the top is drawn: VBD at the bias (20 f) and at the trim DAC (30 f)
CWVBD VBD VSS 50f
* estimated wire load, dropped when the top is drawn: the bias to the preamp's tail
CWVBT VBT VSS 20f
.ends gustwake
