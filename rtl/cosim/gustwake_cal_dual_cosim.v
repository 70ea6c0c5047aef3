// Co-simulation wrapper of gustwake_cal_dual for ngspice's d_cosim (built by vlnggen with
// the Verilator front end, which reorders a module's ports): one input vector and one output
// vector, each listed MSB first in a deck:
//   in  [23:0] = {clk, rst_n, pd_req, dec_a, dec_b, trim_ovr, hyst_a[1:0], hyst_b[1:0],
//                 trim_ext_a[6:0], trim_ext_b[6:0]}
//   out [16:0] = {pd, cal, trim_a[6:0], trim_b[6:0], ready}
module gustwake_cal_dual_cosim (
    input  wire [23:0] in,
    output wire [16:0] out
);
  wire       pd, cal, ready;
  wire [6:0] trim_a, trim_b;

  gustwake_cal_dual u_cal (
      .clk       (in[23]),
      .rst_n     (in[22]),
      .pd_req    (in[21]),
      .dec_a     (in[20]),
      .dec_b     (in[19]),
      .trim_ovr  (in[18]),
      .hyst_a    (in[17:16]),
      .hyst_b    (in[15:14]),
      .trim_ext_a(in[13:7]),
      .trim_ext_b(in[6:0]),
      .pd        (pd),
      .cal       (cal),
      .trim_a    (trim_a),
      .trim_b    (trim_b),
      .ready     (ready)
  );

  assign out = {pd, cal, trim_a, trim_b, ready};
endmodule
