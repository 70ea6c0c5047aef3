* The cells of bench modelcheck
* leaf_a, extracted by Magic
.subckt leaf_a VDD VSS A Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
.ends leaf_a

* top, extracted by Magic
.subckt top VDD VSS IN OUT
X0 xA_Y IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 OUT xA_Y VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 xA_Y VSS 1.2e-15
.ends top
