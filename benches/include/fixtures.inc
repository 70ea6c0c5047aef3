* Bench fixtures shared by the gustwake decks (bench parts, not part of the macro).
*
* bench_ibias: the 10 uA bias current the macro expects at IBIAS, from a kit PMOS mirror.
*   The reference diode sits on the bench supply VBREF; the output device hangs on the measured
*   VDD, so its current counts in the supply current, and an open diode branch inside the macro
*   (power-down) stops it.
.subckt bench_ibias VDD VBREF IBIAS
IREF mref 0 10u
* W/L = 8/2: long enough that the mirror's output resistance keeps IBIAS within about 2 %
* over the macro's diode voltage range; source/drain areas for a single-finger device.
XMR1 mref mref VBREF VBREF sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMR2 IBIAS mref VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bench_ibias

* bench_bridge: a strain bridge at 0.9 V common mode with a differential input VD, through
* 350 ohm source resistors (one bridge arm each). The resistors are noiseless, so a .noise of
* the macro shows its own noise; VD is a control node (volts), e.g. from a source or B-source.
.subckt bench_bridge INP INN VD
BCMP cp 0 V = 0.9 + 0.5*V(VD)
BCMN cn 0 V = 0.9 - 0.5*V(VD)
RSP cp INP 350 noisy=0
RSN cn INN 350 noisy=0
.ends bench_bridge
