* gustwake_latch: power-down clock gate, clock buffer, StrongARM latch, NAND SR latch and output
* inverters. OUTP=1 when V(OP) > V(ON) at the rising edge of CLK; the latch resets (precharges)
* while the internal clock is low, and in power-down (PD=1) it rests in reset and the SR latch holds.
*
* Nets: pdb = PD inverted (static); ckb = internal clock inverted; ck = internal clock
* (ck = CLK and not PD, the NOR of CLK's complement and PD written as a NAND and an inverter);
* dp/dn = drains of the OP-side/ON-side input devices; a/b = StrongARM outputs (a falls when
* OP > ON); q/qb = SR latch; OUTP = not qb, OUTN = not q.
* Hand-written. Geometry: single finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29) (um, um^2).
* Logic PMOS are pfet_01v8_hvt: a minimum-L pfet_01v8 leaks 133 nA/um at ff_hot (sizing table
* gmid_pfet_01v8, off current, 5/0.15), which put the first cut at 0.96 uA in PD; the hvt device
* leaks about 1 nA/um there (not in the tables: one .op at ff_hot, and the latch bench's
* ipd_latch_na). Minimum-L nfet_01v8 leaks 0.45 nA/um at ff_hot (gmid_nfet_01v8, 5/0.15).
* Budget lines (the architecture plan, section Budgets, decision delay): PD gate and clock buffer
* 0.3 ns, StrongARM 1.2 ns, SR and output 0.5 ns, about 2 ns at ss_hot; latch offset sigma about
* 15 mV (section Budgets, residual offset); latch and SR leakage 0.4 uA at ff_hot (power-down
* current); latch, SR and clock about 20 uA at 20 MHz (supply current).

.subckt gustwake_latch VDD VSS OP ON CLK PD OUTP OUTN

* --- Power-down gate: the first and only stage at the CLK pin (design review DR-4). -----------------
* In PD, pdb=0 holds ckb at VDD: only this gate's CLK input toggles, nothing after it.
* Inverter making pdb from the static PD pin: minimum width, speed does not matter (PD changes
* while CLK is low, a half period before the next decision).
XPDI_N pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPDI_P pdb PD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND2 (CLK, pdb) -> ckb. CLK device next to the output (it is the late input). W = 1: the
* two-high NMOS stack and the buffer take 0.14 ns at ss_hot (latch bench, CLK pin to ck) against
* the 0.3 ns gate-and-buffer budget, with a pin load of about 3 fF (DR-4 budgets about 5 fF of
* toggling gate at the pin).
XG_NC ckb CLK gx VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG_NP gx pdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS of the NAND: 0.65 um each, ckb's rise (the falling clock, reset) is not timed.
XG_PC ckb CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XG_PP ckb pdb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* --- Clock buffer: one inverter, ckb -> ck, driving the tail gate and the four reset gates. -------
* PMOS 3 um (hvt, for leakage: it is the widest device off in PD): ck's rise starts the decision;
* it drives about 12 fF (tail 2 x 0.5 um gate, four reset gates, wire) within the 0.3 ns line at
* ss_hot. NMOS 1.5 um: ck's fall (reset) is not timed.
XCB_P ck ckb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCB_N ck ckb VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* --- StrongARM latch. -----------------------------------------------------------------------------
* Tail: the one long device (DR-10). L = 0.5 um: in PD all nodes sit at VDD and the tail holds
* the full supply; 0.023 nA/um at ff_hot against 0.45 for minimum L (gmid_nfet_01v8, 5/0.5 and
* 5/0.15). W = 2 um sets the integration current: the StrongARM decides 0.47 ns after ck at
* ss_hot (latch bench) against the 1.2 ns line. W = 1 um made the whole latch 0.4 ns slower at
* ss_hot for the same noise (43 against 44 uV at ff_hot, latch-noise bench): the tail sets the
* speed, the pair's drain capacitance the noise.
XMT tail ck VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Input pair, OP and ON: four repeated 4/0.15 um devices a side (16 um, no m=, so each carries
* its own mismatch draw and the pair can be drawn interleaved). Sized by noise: the drains' own
* capacitance and the pair's gm/ID set the integrated noise, 28 uV at the macro input at tt and
* 43 uV at ff_hot (latch-noise bench, referred_uv), against 80 uV at ff_hot with one 4 um device
* a side, beside the preamp's 70 to 75 uV (preamp noise line). Threshold mismatch: the kit's
* nfet_01v8 coefficient 3.36 mV um gives 3.1 mV one sigma for the pair's difference at
* W*L = 2.4 um^2, inside the 15 mV latch offset line. Gate load about 20 fF a side beside the
* preamp's 350 fF C_L; minimum L for speed (DR-10 allows it).
XMIP1 dp OP tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIP2 dp OP tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIP3 dp OP tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIP4 dp OP tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN1 dn ON tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN2 dn ON tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN3 dn ON tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMIN4 dn ON tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cross-coupled NMOS: 1 um, regeneration with little load on a/b; their mismatch is divided by
* the pair's gain during integration (whole latch: 8 mV one sigma at tt over 16 seeds
* of a 1 mV-step threshold ramp run outside the benches, inside the 15 mV line).
XMNA a b dp VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB b a dn VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cross-coupled PMOS: 1 um, restore the high side to VDD for the SR latch.
XMPA a b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPB b a VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Reset switches on a, b, dp, dn: 0.65 um each (pfet_01v8: no voltage across them in PD, so no
* leakage), precharge the nodes to VDD well within the 25 ns low phase at ss_cold; resetting
* dp/dn too clears the last decision's memory.
XRA a ck VDD VDD sky130_fd_pr__pfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XRB b ck VDD VDD sky130_fd_pr__pfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XRDP dp ck VDD VDD sky130_fd_pr__pfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XRDN dn ck VDD VDD sky130_fd_pr__pfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* --- NAND SR latch: a low on a sets q (OP > ON), a low on b sets qb; both high (reset) holds. ------
* NMOS 1 um (two-high stack), PMOS 0.65 um hvt: the path a -> q -> qb -> output takes 0.47 ns
* at ss_hot (latch bench) against the 0.5 ns SR and output line, with minimum-L devices. The a (b) input device sits at the bottom of
* the stack, its source on VSS and its drain held at VSS in both states, so the load that a and
* b present to the StrongARM does not depend on the stored decision (no hysteresis).
XSA_N1 q qb sx1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA_N2 sx1 a VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA_P1 q a VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XSA_P2 q qb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XSB_N1 qb q sx2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB_N2 sx2 b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB_P1 qb b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XSB_P2 qb q VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* --- Output inverters: OUTP = not qb, OUTN = not q (one each, so q and qb carry equal loads). -----
* NMOS 0.65 um, PMOS 1.3 um hvt: drive one kit gate (inv_1, about 3 fF) and the wire to the
* macro edge within the SR and output line.
XOP_N OUTP qb VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XOP_P OUTP qb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XON_N OUTN q VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XON_P OUTN q VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* --- Wire loads. ----------------------------------------------------------------------------------
CW_CK ck VSS 3f      $ estimated wire load, dropped when the block is drawn (clock to five gates)
CW_CKB ckb VSS 1f    $ estimated wire load, dropped when the block is drawn
CW_A a VSS 1f        $ estimated wire load, dropped when the block is drawn
CW_B b VSS 1f        $ estimated wire load, dropped when the block is drawn
CW_DP dp VSS 0.5f    $ estimated wire load, dropped when the block is drawn
CW_DN dn VSS 0.5f    $ estimated wire load, dropped when the block is drawn
CW_Q q VSS 1f        $ estimated wire load, dropped when the block is drawn
CW_QB qb VSS 1f      $ estimated wire load, dropped when the block is drawn
CW_OUTP OUTP VSS 2f  $ estimated wire load, dropped when the block is drawn (to the macro edge)
CW_OUTN OUTN VSS 2f  $ estimated wire load, dropped when the block is drawn (to the macro edge)

.ends gustwake_latch
