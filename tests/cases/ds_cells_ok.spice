* The cells of bench trim
* gustwake_preamp, extracted by Magic
.subckt gustwake_preamp VDD VSS GP GN VBT OP ON
.ends
* sky130_fd_sc_hd__buf_2
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
* gustwake_bias
.subckt gustwake_bias VDD VSS IBIAS PD VBT VBD
.ends
