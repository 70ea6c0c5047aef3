// d_cosim top of the drift deck: as calib_tb.v, with the override code from the deck, so the first
// threshold search runs at a code found elsewhere (another corner's calibration of the same seed).
// Vectors listed MSB first in the deck, under 32 bits each.
//   in  [8:0]  = {clk, dec, trim_ext[6:0]}               dec: the macro's OUTP
//   out [27:0] = {pd, cal, trim[6:0], ready, done1, done2, vd_uv[15:0]}
module drift_tb (
    input  wire [8:0]  in,
    output wire [27:0] out
);
  wire        clk = in[8], dec = in[7];
  wire [6:0]  trim_ext = in[6:0];
  wire        rst_n, pd_req, trim_ovr, done1, done2, ready;
  wire [15:0] vd_uv;
  wire [9:0]  logic_out;  // {pd, cal, trim[6:0], ready}

  gustwake_cal_cosim u_logic (
      .in ({clk, rst_n, pd_req, dec, trim_ovr, 2'd0, trim_ext}),   // hyst = 0
      .out(logic_out)
  );
  assign ready = logic_out[0];

  calib_ctrl u_ctrl (
      .clk(clk), .ready(ready), .outp(dec),
      .rst_n(rst_n), .pd_req(pd_req), .trim_ovr(trim_ovr), .done1(done1), .done2(done2),
      .vd_uv(vd_uv)
  );

  assign out = {logic_out, done1, done2, vd_uv};
endmodule
