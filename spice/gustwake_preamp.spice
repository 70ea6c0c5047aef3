* gustwake_preamp: the continuous-time preamplifier. A resistively loaded nfet_01v8 pair on a
* tail from VBT, with a MIM capacitor C_L on each output. OP is the drain of the GN-side device,
* so OP rises with GP (INP). Gain A = gm R_L; the rms output noise is set by C_L:
* v^2 = kT (n A + 2) / (A^2 C_L) at the input, so C_L, not gm, sets the noise.
* Hand-written. Geometry: single finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29) (um, um^2).
* Budget lines (the architecture plan, section Budgets): tail 200 uA (supply current; grown from
* the plan's 120 uA so that the outputs settle in the half period, see below); pair at
* gm/ID about 18, A about 9 at tt and >= 6 at ss_cold (preamp gain); V_RL = 0.5 V at tt
* (preamp noise; C_L grown from the plan's 350 fF, see below); loads 2/(n A) of the pair's noise
* power (noise share).

.subckt gustwake_preamp VDD VSS GP GN VBT OP ON

* --- Input pair: six 22/1 um devices a side (repeated instances, no m=), laid out as a common
* centroid. 132/1 um a side at 100 uA (0.76 uA/um) is gm/ID about 18 at tt
* (sizing/tables/gmid_nfet_01v8.md, 22/1 row: gm/ID 18 at 0.81 uA/um, 14 at 2.07), about 21 at ss_cold and 15
* at ff_hot. L = 1 um rather than 0.5: the same gm/ID at twice the area, which cuts the pair's 1/f
* noise from 1 kHz (46 uV input-referred at 40/0.5 um, tt: design notes) and its offset.
* 100 uA a side (not the plan's 60): with the gain held at gm R_L, the loads drop to about
* 5.1 kohm and the output time constant R_L C_L to about 4.5 ns at tt, 6.2 ns at ss_hot, so a
* 10 mV to -1 mV input step settles to 0.2 mV within the half period (design notes: at 60 uA the
* function bench missed two such decisions at ss_hot).
XMA1 OP GN s VSS sky130_fd_pr__nfet_01v8 W=22 L=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMA2 OP GN s VSS sky130_fd_pr__nfet_01v8 W=22 L=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMA3 OP GN s VSS sky130_fd_pr__nfet_01v8 W=22 L=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMA4 OP GN s VSS sky130_fd_pr__nfet_01v8 W=22 L=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMA5 OP GN s VSS sky130_fd_pr__nfet_01v8 W=22 L=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMA6 OP GN s VSS sky130_fd_pr__nfet_01v8 W=22 L=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMB1 ON GP s VSS sky130_fd_pr__nfet_01v8 W=22 L=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMB2 ON GP s VSS sky130_fd_pr__nfet_01v8 W=22 L=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMB3 ON GP s VSS sky130_fd_pr__nfet_01v8 W=22 L=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMB4 ON GP s VSS sky130_fd_pr__nfet_01v8 W=22 L=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMB5 ON GP s VSS sky130_fd_pr__nfet_01v8 W=22 L=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMB6 ON GP s VSS sky130_fd_pr__nfet_01v8 W=22 L=1 ad=6.38 as=6.38 pd=44.58 ps=44.58

* --- Tail: 20 copies of the bias block's VBT diode (20/1 um at 10 uA each, 0.5 uA/um), 200 uA.
* Wide and at low overdrive (gm/ID about 20, between the 18 and 22 rows of the 20/1 entry in
* sizing/tables/gmid_nfet_01v8.md; VDSAT about 0.06 V at ss_cold), so it stays saturated with the
* pair's sources at about 0.2 V at ss_cold (DR-12): the preamp bench prints the margin.
* Repeated instances, matched to the diode.
XT1 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT2 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT3 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT4 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT5 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT6 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT7 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT8 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT9 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT10 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT11 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT12 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT13 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT14 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT15 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT16 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT17 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT18 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT19 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XT20 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* --- Loads: res_high_po, 2 um wide for matching (0.3 mV of the offset budget), L = 31 um: about
* 5.1 kohm at tt (sizing/tables/res_high_po.md: 325 ohm/sq plus the heads), so 100 uA drops about
* 0.5 V at tt (V_RL of the gain and noise budget lines); 9 % higher at ss_hot, 9 % lower at
* ff_hot.
XRLA VDD OP VSS sky130_fd_pr__res_high_po W=2 L=31
XRLB VDD ON VSS sky130_fd_pr__res_high_po W=2 L=31

* --- C_L: 750 fF MIM (19.4 x 19.4 um at 2 fF/um^2) on each output. It sets the noise: the
* plan's 350 fF assumed a channel noise factor near 2/3, and the kit's model gives about 1.6 in
* the pair's moderate inversion, so 350 fF gave 84 uV at tt (design notes); 750 fF gives 53 uV
* at tt and 70 uV at ff_hot (target 75). Time constant about 4.5 ns at tt, 6.2 ns at ss_hot.
XCA OP VSS sky130_fd_pr__cap_mim_m3_1 W=19.4 L=19.4
XCB ON VSS sky130_fd_pr__cap_mim_m3_1 W=19.4 L=19.4

* Estimated wire loads, dropped when the block is drawn.
* estimated wire load, dropped when the block is drawn
CWOP OP VSS 10f
* estimated wire load, dropped when the block is drawn
CWON ON VSS 10f
* estimated wire load, dropped when the block is drawn
CWS s VSS 5f
.ends gustwake_preamp
