* gustwake_inswitch: the input switches, three transmission gates with their local inverters
* (hand-written). S1 INP-GP always closed, S2 INN-GN closed when CAL = 0, S3 GP-GN closed when CAL = 1.
* Hazard: on CAL rising, S2 must open before S3 closes, or INN meets INP; the chain
* CAL -> CALB -> CALD -> CALE -> CALF opens S2 (CALB, CALD) before it closes S3 (CALE, CALF).
* On CAL falling S2 closes before S3 opens: INN meets INP for a few inverter delays.
* Every switch has one size and one orientation, so GP (S1, S3) and GN (S2, S3) carry equal loads.
* Geometry: single finger, ad = as = 0.29*W, pd = ps = 2*(W + 0.29) (um, um^2).

.subckt gustwake_inswitch VDD VSS INP INN CAL GP GN

* --- NMOS halves, native nfet_03v3_nvt: 1.8 V NMOS barely conduct at 0.9 V at ss_cold
* 14/0.5: Ron 290 ohm at ss_hot alone (sizing/tables/switch.md, 4.1e3 ohm um); L the kit's least
XS1N INP VDD GP VSS sky130_fd_pr__nfet_03v3_nvt W=14 L=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* 14/0.5: the same device as S1, so the run and calibration paths match
XS2N INN CALB GN VSS sky130_fd_pr__nfet_03v3_nvt W=14 L=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* 14/0.5: the same device as S1
XS3N GP CALF GN VSS sky130_fd_pr__nfet_03v3_nvt W=14 L=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* --- PMOS halves, pfet_01v8_lvt, n-well on VDD: their holes cancel the NMOS's electrons
* 30/0.35: opening charge 0.76, 1.16, 1.17 x the NMOS's at tt, ss_hot, ff_hot (switch.md, Qinj)
XS1P INP VSS GP VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.35 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 30/0.35: as S1's
XS2P INN CALD GN VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.35 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 30/0.35: as S1's
XS3P GP CALE GN VDD sky130_fd_pr__pfet_01v8_lvt W=30 L=0.35 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* --- Inverter chain, each stage driving one switch gate (40 to 90 fF) within 1 ns
* Logic at L = 0.18: pfet_01v8 at L = 0.15 leaks 130 nA/um at ff_hot (gmid_pfet_01v8.md, off current).
* I1: NMOS off in power-down, 1 um at 0.12 nA/um; PMOS 2 um for S2N's rising gate at CAL falling
XI1N CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* I2: NMOS 1 um for S2P's falling gate; PMOS off in power-down, hvt (0.007 nA/um at ff_hot)
XI2N CALD CALB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P CALD CALB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* I3: as I1 (S3P's gate)
XI3N CALE CALD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3P CALE CALD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* I4: as I2 (S3N's gate)
XI4N CALF CALE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4P CALF CALE VDD VDD sky130_fd_pr__pfet_01v8_hvt W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends gustwake_inswitch
