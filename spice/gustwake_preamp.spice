* gustwake_preamp: a resistively loaded nfet_01v8 pair on a tail from VBT, a MIM capacitor on
* each output; OP is the GN-side drain. Devices as drawn in layout/preamp.py.

.subckt gustwake_preamp VDD VSS GP GN VBT OP ON

* pair: 12 x 11/1 um a side, 132/1 at 100 uA, gm/ID about 18; L = 1 for 1/f noise and offset
XMA1 OP GN s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMA2 OP GN s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMA3 OP GN s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMA4 OP GN s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMA5 OP GN s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMA6 OP GN s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMA7 OP GN s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMA8 OP GN s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMA9 OP GN s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMA10 OP GN s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMA11 OP GN s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMA12 OP GN s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMB1 ON GP s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMB2 ON GP s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMB3 ON GP s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMB4 ON GP s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMB5 ON GP s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMB6 ON GP s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMB7 ON GP s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMB8 ON GP s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMB9 ON GP s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMB10 ON GP s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMB11 ON GP s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMB12 ON GP s VSS sky130_fd_pr__nfet_01v8 W=11 L=1 ad=3.19 as=3.19 pd=22.58 ps=22.58

* tail: 20 fingers of 20/1 um (two 10-finger devices), each a copy of the VBT diode at 10 uA
XT1 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35
XT2 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35
XT3 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35
XT4 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35
XT5 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35
XT6 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35
XT7 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35
XT8 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35
XT9 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35
XT10 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35
XT11 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35
XT12 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35
XT13 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35
XT14 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35
XT15 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35
XT16 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35
XT17 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35
XT18 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35
XT19 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35
XT20 s VBT VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=2.9 as=3.48 pd=20.29 ps=24.35

* loads: 3 bars of 2/9.5 um a side in series, 5.1 kohm at tt, 0.5 V drop; 2 um wide for matching
XRA1 VDD ra1 VSS sky130_fd_pr__res_high_po W=2 L=9.5
XRA2 ra1 ra2 VSS sky130_fd_pr__res_high_po W=2 L=9.5
XRA3 ra2 OP VSS sky130_fd_pr__res_high_po W=2 L=9.5
XRB1 VDD rb1 VSS sky130_fd_pr__res_high_po W=2 L=9.5
XRB2 rb1 rb2 VSS sky130_fd_pr__res_high_po W=2 L=9.5
XRB3 rb2 ON VSS sky130_fd_pr__res_high_po W=2 L=9.5

* C_L: 18.6 x 18.6 um MIM, 700 fF; it sets the noise, kT (n A + 2) / (A^2 C_L) at the input.
* No larger: with the loads it sets the settling of a hysteresis step, due by the next rising edge
XCA OP VSS sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6
XCB ON VSS sky130_fd_pr__cap_mim_m3_1 W=18.6 L=18.6
.ends gustwake_preamp
