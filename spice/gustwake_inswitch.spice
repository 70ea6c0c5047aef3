* gustwake_inswitch: the input switches in front of the preamp pair's gates (hand-written).
*
* Three alike switches between 0.9 V nodes (the architecture plan, section Blocks and ports):
*   S1  INP - GP  closed while powered, in run and in calibration (gate tied to VDD)
*   S2  INN - GN  closed when CAL = 0, open when CAL = 1 (gate on CALB)
*   S3  GP  - GN  closed when CAL = 1, open when CAL = 0 (gate on CALD)
* With CAL = 1 both gates sit at INP through S1 (and S3): the differential input is zero and no gate
* floats. The switches are native nfet_03v3_nvt: a 1.8 V NMOS or lvt NMOS barely conducts at 0.9 V on
* 1.62 V at -40 C (the design review, finding DR-7; sizing/tables/switch.md: 1.5e5 ohm um for
* nfet_01v8_lvt at ss_cold against 2.2e3 for the native device). The native device's threshold with
* 0.9 V of body bias stays near 0.1 to 0.3 V, so 0.7 V of drive closes it at every corner and its gate
* at VSS (VGS = -0.9 V) opens it. Its 3.3 V oxide takes the 1.8 V gate swing with margin.
* The three switches have one size and one orientation, so the run path (INN through S2) and the
* calibration path (INP through S1 and S3) see the same device; GP and GN each carry one switch
* drain of S1 or S2 and one side of S3, so their junction loads are equal.
* Control: CAL -> inverter I1 -> CALB -> inverter I2 -> CALD. On CAL rising, S2 opens one inverter
* delay before S3 closes (break before make: INN never meets INP); on CAL falling, S2 closes one delay
* before S3 opens, a brief INN-INP connection through both bridge arms at the start of the run phase,
* which the preamp settles from within its half period (the architecture plan, section Modes).
* Power-down (CAL = 0): S1 and S2 closed, S3 open, the inverters static. The VDD current is the
* inverters' leakage: I1's NMOS (1 um at L = 0.18, 0.12 nA/um at ff_hot) and I2's PMOS (2 um at
* L = 0.18, 1.4 nA/um) and their junctions: the switch bench reads 9.3 nA at ff_hot (schematic) of
* the 0.2 uA switch share (the architecture plan, section Budgets, power-down current row). Switch
* leakage flows between the bridge and VSS, not from VDD.

.subckt gustwake_inswitch VDD VSS INP INN CAL GP GN

* --- switches: W = 14 um, L = 0.5 um, single finger --------------------------------------------
* Ron x W of the native device at L = 0.5 um, gate at VDD, 0.9 V terminals (sizing/tables/switch.md):
* 2.4e3 tt, 2.2e3 ss_cold, 4.1e3 ss_hot (worst: hot mobility), 2.8e3 ohm um ff_hot. W = 14 um gives
* about 290 ohm at ss_hot and 160 ohm at ss_cold against the 350 ohm ceiling (DR-7); the switch bench
* reads 267 ohm at ss_hot and 149 ohm at ss_cold (schematic). L = 0.5 um is the kit's shortest for this device (least channel charge:
* dQg 1.26 fC/um, about 18 fC a switch, which the 350 ohm source settles in well under 1 ns).
* Off leakage 2.5 pA/um at ff_hot with 0.1 V across: about 35 pA; the switch bench reads 0.05 nA at
* the INN pin at ff_hot (channel and junction).
XS1 INP VDD GP VSS sky130_fd_pr__nfet_03v3_nvt W=14 L=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XS2 INN CALB GN VSS sky130_fd_pr__nfet_03v3_nvt W=14 L=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XS3 GP CALD GN VSS sky130_fd_pr__nfet_03v3_nvt W=14 L=0.5 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* --- local inverters --------------------------------------------------------------------------
* Each drives one switch gate, about 12 fF (dQg 18 fC over 1.8 V) plus its wire: a 1/2 um pair at
* L = 0.18 switches that in well under 0.1 ns at ss_hot (sizing/tables/gmid_nfet_01v8.md, gm/ID 5 at
* L = 0.18: 54 uA/um at ss_hot). L = 0.18 rather than 0.15 because pfet_01v8 at L = 0.15 leaks about
* 130 nA/um at ff_hot against 1.4 nA/um at L = 0.18 (sizing/tables/gmid_pfet_01v8.md); the PMOS is
* twice the NMOS width for about equal edges (ID/W at gm/ID 5: PMOS 24 against NMOS 74 uA/um at tt,
* good enough for a gate that only has to switch within a clock half period).
XI1N CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N CALD CALB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P CALD CALB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- estimated wire loads, dropped when the block is drawn ---------------------------------------
* estimated wire load, dropped when the block is drawn: pin INP to S1, about 30 um of metal 2
CWINP INP VSS 5f
* estimated wire load, dropped when the block is drawn: pin INN to S2, about 30 um of metal 2
CWINN INN VSS 5f
* estimated wire load, dropped when the block is drawn: S1/S3 to the pair's gate, about 20 um
CWGP GP VSS 3f
* estimated wire load, dropped when the block is drawn: S2/S3 to the pair's gate, about 20 um
CWGN GN VSS 3f
* estimated wire load, dropped when the block is drawn: CALB to the gate of S2
CWCALB CALB VSS 2f
* estimated wire load, dropped when the block is drawn: CALD to the gate of S3
CWCALD CALD VSS 2f

.ends gustwake_inswitch
