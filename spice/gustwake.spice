* gustwake: calibrated low-noise clocked comparator macro (sky130A, 1.8 V devices).
* Hand-written top level: it only wires the five blocks. Estimated wire loads of the nets between
* the blocks sit in the leaves' own files (each marked), so the top carries no device of its own.
*
* Ports:
*   VDD VSS      supply (1.62 to 1.98 V)
*   INP INN      comparator inputs (bridge, 0.9 V common mode)
*   IBIAS        10 uA bias current into the macro; none flows in power-down
*   CLK          20 MHz clock; a decision on each rising edge
*   PD           power-down (1 = down); CAL: calibration (1 = inputs isolated, gates shorted)
*   TS TM5..TM0  trim code, sign and magnitude (TS = 1 raises the threshold)
*   OUTP OUTN    decision: OUTP = 1 when V(INP) > V(INN) + threshold
.subckt gustwake VDD VSS INP INN IBIAS CLK PD CAL TS TM5 TM4 TM3 TM2 TM1 TM0 OUTP OUTN
XBIAS  VDD VSS IBIAS PD VBT VBD gustwake_bias
XSW    VDD VSS INP INN CAL GP GN gustwake_inswitch
XPRE   VDD VSS GP GN VBT OP ON gustwake_preamp
XTRIM  VDD VSS VBD CAL TS TM5 TM4 TM3 TM2 TM1 TM0 OP ON gustwake_trimdac
XLATCH VDD VSS OP ON CLK PD OUTP OUTN gustwake_latch
.ends gustwake
