.subckt gustwake_preamp VDD VSS GP GN VBT OP ON
.ends
