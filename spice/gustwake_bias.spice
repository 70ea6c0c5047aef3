* gustwake_bias: the bias mirror fed from the outside 10 uA at IBIAS, with power-down switches.
* The NMOS diode on IBIAS is the trim line's diode, and a mirrored branch makes the tail line
* (the design review, DR-12: two lines):
*   VBD, trim line: IBIAS flows into a diode of 36 repeated 0.42/12 um devices (0.28 uA each,
*        overdrive about 0.3 V); the trim DAC's unit is the same length at 0.72 um, so it carries
*        0.72/0.42 x IBIAS/36 = 0.48 uA.
*        A series resistor into the trim units' gates low-passes the diode's and the outside
*        current's noise, which at full code the trim current copies 1.75x from one output alone.
*   VBT, tail line: a branch of 36 more diode devices (10 uA) feeds a PMOS mirror that drives a
*        wide, low-overdrive NMOS diode; the preamp's tail is 20 repeated copies of that diode
*        device (200 uA). VBT's noise reaches the preamp only as common mode.
* The trim diode sits on IBIAS (not behind a PMOS mirror) because a PMOS diode plus the 0.86 V
* trim diode does not fit in 1.62 V at ss_cold (design failure noted in docs/design-notes.md).
* Power-down (PD=1): a series switch opens the diode branch, so no current enters IBIAS (DR-5);
* separate devices clamp VBD and VBT to VSS, and the PMOS mirror's gate is pulled to VDD.
* Hand-written (the 36-unit rows are repeated instances of one line).
* Geometry: single finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29) (um, um^2).
* Budget lines (the architecture plan, section Budgets): IBIAS 10 uA, tail 200 uA (grown from the
* plan's 120 uA for the preamp's settling, design notes), trim units 30 uA (supply current); bias lines charged in about 0.5 us (wake-up); bias leakage 0.2 uA at
* ff_hot (power-down current).

.subckt gustwake_bias VDD VSS IBIAS PD VBT VBD

* --- PD inverter (static): pdb = not PD. L = 0.5 um keeps its off-current at ff_hot at a few nA;
* speed is irrelevant (PD changes while CLK is low).
XPI_N pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI_P pdb PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- Trim line VBD. ---------------------------------------------------------------------------
* Series switch IBIAS -> diode, on while pdb = VDD (DR-5): nfet_01v8_lvt, since a plain
* nfet_01v8 with its source at the 0.76 V diode and 1.62 V on its gate (ss_cold) passed only 4 of
* the 10 uA (design notes); the lvt device's threshold (0.60 V at ss_cold, 5/0.5 row of
* sizing/tables/gmid_nfet_01v8_lvt.md) plus body effect leaves it on. W = 4 um for a drop of tens
* of mV; L = 0.5 um keeps its off-current in PD (VDD across it) at 0.17 nA/um at ff_hot (same table).
XSW IBIAS pdb nbd VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The diode: 36 repeated 0.42/12 um devices at IBIAS/36 = 0.28 uA each (36 rather than fewer, wider
* ones: its VGS must stay low enough for the series switch above it at ss_cold, design notes): overdrive about 0.29 V at tt (sweep of the trim unit beside the 0.5/20 row of
* sizing/tables/gmid_nfet_01v8.md; gm/ID 6.8), so the LSB is I_u/gm = 0.26 mV at tt (trim range
* and step line; the trim bench prints 0.23 to 0.31 mV over the corners).
XD0 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD8 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD9 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD10 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD11 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD12 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD13 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD14 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD15 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD16 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD17 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD18 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD19 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD20 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD21 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD22 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD23 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD24 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD25 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD26 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD27 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD28 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD29 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD30 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD31 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD32 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD33 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD34 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD35 nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Noise filter into the trim units' gates: about 31 kohm (res_high_po, W = 0.35 um, L = 30 um:
* 348 ohm/sq plus about 1 kohm of heads at tt, sizing/tables/res_high_po.md) against the 65 unit
* gates of the trim DAC (0.72/12 um, about 3 pF): a pole near 1.7 MHz, far below the preamp's
* noise bandwidth, with a small-signal time constant of about 95 ns (noise share line). The wake-up
* is slower than that: IBIAS's 10 uA first has to charge the diode's and the units' gates, and VBD
* comes within 1 mV of its final value 1.15 us after PD falls at tt, not the plan's 0.5 us (design
* notes 20).
XRF nbd VBD VSS sky130_fd_pr__res_high_po W=0.35 L=30
* VBD clamp in PD: discharges the line through the filter; minimum width, L = 0.5 um for leakage.
XCD VBD PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN nbd PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- Tail line VBT. ----------------------------------------------------------------------------
* Branch: 36 more diode devices on the diode node, 10 uA into the PMOS diode (matched to the diode).
XB0 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB1 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB2 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB3 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB4 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB5 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB6 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB7 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB8 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB9 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB10 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB11 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB12 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB13 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB14 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB15 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB16 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB17 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB18 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB19 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB20 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB21 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB22 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB23 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB24 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB25 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB26 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB27 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB28 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB29 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB30 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB31 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB32 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB33 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB34 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB35 pb nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS mirror 1:1, pfet_01v8_lvt W/L = 8/2: VSG about 0.94 V at 10 uA at ss_cold (0.58 V at
* ff_hot; own sweep, the tables hold no lvt PMOS), leaving the branch 0.68 V at 1.62 V where a
* pfet_01v8 needs 1.38 V at 8/2 (its ss_cold Vth is 0.96 to 1.15 V, sizing/tables/gmid_pfet_01v8.md)
* and starves it; L = 2 um for gm/ID about 8 (a quiet, close 1:1 copy). Only VBT's line.
XMP1 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 VBT pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PD pull-up of the mirror's gate: the mirror is certainly off while VBD is clamped.
XPU pb pdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The VBT diode, the tail's unit device: W/L = 20/1 at 10 uA is gm/ID about 20 (weak to moderate
* inversion), VDSAT about 0.06 V at ss_cold, so the 12 tail copies stay saturated with the
* pair's sources at about 0.15 V there (sizing sweep of the tail unit: gm/ID 19.6 tt, 22.7
* ss_cold); L = 1 um against the drain-voltage difference between diode and tail.
XMD VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* VBT clamp in PD: minimum width, it only discharges the line's 2 to 3 pF.
XCT VBT PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire load, dropped when the block is drawn
CWT VBT VSS 20f
* estimated wire load, dropped when the block is drawn
CWD VBD VSS 20f
* estimated wire load, dropped when the block is drawn
CWN nbd VSS 10f
.ends gustwake_bias
