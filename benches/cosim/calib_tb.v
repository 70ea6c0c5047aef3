// d_cosim top of the calib deck: the calibration logic (through its co-simulation wrapper,
// rtl/cosim/gustwake_cal_cosim.v, trim_ext = 0, hyst = 0) and the bench controller (calib_ctrl.v)
// in one model built by Verilator, since ngspice loads every model into one process and two such
// models share their class names. Vectors listed MSB first in the deck, under 32 bits each.
//   in  [1:0]  = {clk, dec}                              dec: the macro's OUTP
//   out [27:0] = {pd, cal, trim[6:0], ready, done1, done2, vd_uv[15:0]}
module calib_tb (
    input  wire [1:0]  in,
    output wire [27:0] out
);
  wire        clk = in[1], dec = in[0];
  wire        rst_n, pd_req, trim_ovr, done1, done2, ready;
  wire [15:0] vd_uv;
  wire [9:0]  logic_out;  // {pd, cal, trim[6:0], ready}

  gustwake_cal_cosim u_logic (
      .in ({clk, rst_n, pd_req, dec, trim_ovr, 2'd0, 7'd0}),   // hyst = 0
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
