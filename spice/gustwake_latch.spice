* gustwake_latch: PD gate at the CLK pin, clock buffer, StrongARM latch, NAND SR latch, output inverters.
* OUTP=1 when V(OP) > V(ON) at the rising edge of CLK; in PD the latch rests in reset and the SR latch holds.
* Hand-written. Single finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29). Drawn: layout/latch.py.
* Nets: pdb = not PD; ckb = not ck; ck = CLK and not PD; dp/dn = pair drains; a/b = StrongARM outputs.

.subckt gustwake_latch VDD VSS OP ON CLK PD OUTP OUTN

* --- PD gate: the only gate at the CLK pin; in PD, pdb=0 holds ckb high --------------------------
XPDI_N pdb PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ minimum: PD is static
XPDI_P pdb PD VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, hvt: leakage in PD
XG_NC ckb CLK gx VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ stack of two on the timed edge; about 3 fF at the pin
XG_NP gx pdb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ as XG_NC
XG_PC ckb CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ reset edge, not timed
XG_PP ckb pdb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ reset edge, not timed

* --- Clock buffer: ckb -> ck, drives the tail and the four reset gates ----------------------------
XCB_P ck ckb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58          $ ck's rise starts the decision: about 12 fF
XCB_N ck ckb VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58          $ ck's fall (reset), not timed

* --- StrongARM latch --------------------------------------------------------------------------------
XMT tail ck VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ W sets the speed; L = 0.5 for leakage in PD
XMIP1 dp OP tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ 16 um a side: latch noise; four for interleaving
XMIP2 dp OP tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ as XMIP1
XMIP3 dp OP tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ as XMIP1
XMIP4 dp OP tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ as XMIP1
XMIN1 dn ON tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ as XMIP1
XMIN2 dn ON tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ as XMIP1
XMIN3 dn ON tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ as XMIP1
XMIN4 dn ON tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ as XMIP1
XMNA a b dp VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ light load on a/b; mismatch divided by the pair's gain
XMNB b a dn VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ as XMNA
XMPA a b VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ restores the high side for the SR latch
XMPB b a VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ as XMPA
XRA a ck VDD VDD sky130_fd_pr__pfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           $ precharge within the low phase; no VDS in PD
XRB b ck VDD VDD sky130_fd_pr__pfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88           $ as XRA
XRDP dp ck VDD VDD sky130_fd_pr__pfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88         $ as XRA; clears the last decision's memory
XRDN dn ck VDD VDD sky130_fd_pr__pfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88         $ as XRDP

* --- NAND SR latch: a low sets q, b low sets qb; a and b drive the bottom of each stack -----------
* Hazard: a/b on the top devices would load a/b by the stored state (hysteresis).
XSA_N1 q qb sx1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ stack of two within the SR line
XSA_N2 sx1 a VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ as XSA_N1
XSA_P1 q a VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88     $ hvt: leakage in PD
XSA_P2 q qb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ as XSA_P1
XSB_N1 qb q sx2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ as XSA_N1
XSB_N2 sx2 b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ as XSA_N1
XSB_P1 qb b VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ as XSA_P1
XSB_P2 qb q VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88    $ as XSA_P1

* --- Output inverters: OUTP = not qb, OUTN = not q (equal loads on q and qb) ----------------------
XOP_N OUTP qb VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88      $ one kit gate and the wire out
XOP_P OUTP qb VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18     $ twice the NMOS: equal edges; hvt for PD
XON_N OUTN q VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88       $ as XOP_N
XON_P OUTN q VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1.3 L=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18      $ as XOP_P

.ends gustwake_latch
