* The cells of bench modelcheck
* leaf_a, extracted by Magic
.subckt leaf_a VDD VSS A Y
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
.ends leaf_a

* top
.subckt leaf_a VDD VSS A Y
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends leaf_a
.subckt top VDD VSS IN OUT
XA VDD VSS IN mid leaf_a
XB VDD VSS mid
+ OUT leaf_a
* estimated wire load
CW mid VSS 3f
.ends top
