* gustwake_bias: IBIAS into a 36-unit trim diode whose gates a native follower drives from its
* drain (a beta helper); the gates make VBD through a noise filter, and a mirrored branch makes the
* tail line VBT, with power-down switches and a start-up window (hand-written).
* Start-up: the follower, not IBIAS, carries the lines' charge, so they settle in a time set by the
* loop (nd integrates IBIAS less the diode's current), not by their load: one channel's or two.
* From PD falling until a copy of the branch current has charged CTM past an inverter's threshold,
* XBY shorts the filter resistor; after that, and in power-down, that path draws no current.
* Hazard: no current may enter IBIAS in power-down: XSW opens the diode branch, XFE the follower's
* drain (the native conducts at VGS = 0), and clamps pull nd and the lines to VSS.
* Hazard: follower and units make a loop; XRZ and XCC hold its phase margin at 53 degrees or more
* (biasloop bench) with either load, window open or closed. Geometry: single finger,
* ad = as = 0.29*W, pd = ps = 2*(W + 0.29) (um, um^2).

.subckt gustwake_bias VDD VSS IBIAS PD VBT VBD

* --- PD inverter: static; L = 0.5 for its off-current at ff_hot
XPI_N pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI_P pdb PD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- Trim line VBD
* lvt 20/0.5: passes 10 uA from nd at 0.91 V at ss_cold, IBIAS under 1 V; L = 0.5 for its leakage in PD
XSW IBIAS pdb nd VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 36 x 0.42/12: 0.28 uA each, overdrive about 0.3 V, LSB = I_u/gm 0.26 mV at tt; drains on nd
XD0 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD8 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD9 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD10 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD11 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD12 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD13 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD14 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD15 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD16 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD17 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD18 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD19 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD20 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD21 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD22 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD23 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD24 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD25 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD26 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD27 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD28 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD29 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD30 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD31 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD32 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD33 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD34 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD35 nd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* native 10/0.55: VGS -0.3 to +0.05 V; nd 0.48 V at ff_hot (units saturated) to 0.91 V at ss_cold
XF fd nd nbd VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.55 ad=2.9 as=2.9 pd=20.58 ps=20.58
* opens the follower in PD; 4/0.5: tens of uA of charge current with little drop
XFE fd PD VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the follower's load, a diode on nbd: 4.5 to 6 uA, its gm against the lines' capacitance
XFL nbd nbd VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 22 kohm and 0.5 pF: nd's integrator, a zero below the loop's 5 to 10 MHz crossover; the
* kit's 0.35 um bar model, as a drawn 0.35 um bar extracts
XRZ nd nz VSS sky130_fd_pr__res_high_po_0p35 L=19
XCC nz VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
* clamp in PD: minimum width, L = 0.5 for leakage
XCND nd PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 34 kohm (0.35/30 um), units 3 pF (6 with two channels): a pole at or under 1.7 MHz, below the preamp's band
XRF nbd VBD VSS sky130_fd_pr__res_high_po_0p35 L=30
* clamps in PD: minimum width, L = 0.5 for leakage
XCD VBD PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN nbd PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- Tail line VBT
* 36 diode units on nbd: 10 uA into the PMOS mirror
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
* lvt 8/2 a side: VSG 0.94 V at ss_cold leaves the branch 0.68 V at 1.62 V; L = 2 for a close 1:1
* copy; each side two 4/2 fingers, drawn A B B A (XMP1A XMP2A XMP2B XMP1B)
XMP1A pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1B pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2A VBT pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2B VBT pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pulls the mirror off in PD: minimum width
XPU pb pdb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 20/1 at 10 uA: gm/ID about 20, VDSAT 0.06 V at ss_cold; the tail's unit (L = 1 against its drain)
XMD VBT VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* VBT clamp in PD: minimum width, L = 0.5 for leakage
XCT VBT PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- Start-up window: st = 1 from PD falling until tc crosses XT1's threshold
* native: conducts between 0.8 V nodes on 1.62 V; least size, for the charge it leaves on VBD as it opens
XBY nbd st VBD VSS sky130_fd_pr__nfet_03v3_nvt W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt 1/8, 1/32 of XMP1: 0.31 uA into CTM once the branch conducts
XTP tc pb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.2 pF MIM: tc reaches XT1's threshold about 0.5 us after the branch conducts
XCTM tc VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* resets tc in PD: minimum width, L = 0.5 for leakage
XTR tc PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* L = 1: little crowbar current while tc ramps through the threshold
XT1N tcb tc VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1P tcb tc VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum; hvt PMOS, off in PD
XT2N tcs tcb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2P tcs tcb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* st = NOR(PD, tcs): minimum; hvt PMOS, off in PD and after the window
XSTN1 st PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTN2 st tcs VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTP1 stx PD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSTP2 st tcs stx VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends gustwake_bias
