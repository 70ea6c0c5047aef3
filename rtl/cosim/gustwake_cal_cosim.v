// Co-simulation wrapper of gustwake_cal for ngspice's d_cosim (built by vlnggen with Verilator).
// vlnggen reorders a module's ports, so the wrapper gives it one input vector and one output
// vector. In a deck the d_cosim instance lists each vector MSB first:
//   in  [13:0] = {clk, rst_n, pd_req, dec, trim_ovr, hyst[1:0], trim_ext[6:0]}
//   out [9:0]  = {pd, cal, trim[6:0], ready}
module gustwake_cal_cosim (
    input  wire [13:0] in,
    output wire [9:0]  out
);
  wire       pd, cal, ready;
  wire [6:0] trim;

  gustwake_cal u_cal (
      .clk     (in[13]),
      .rst_n   (in[12]),
      .pd_req  (in[11]),
      .dec     (in[10]),
      .trim_ovr(in[9]),
      .hyst    (in[8:7]),
      .trim_ext(in[6:0]),
      .pd      (pd),
      .cal     (cal),
      .trim    (trim),
      .ready   (ready)
  );

  assign out = {pd, cal, trim, ready};
endmodule
