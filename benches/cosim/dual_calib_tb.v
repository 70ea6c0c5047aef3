// d_cosim top of the dual_calib deck: the two-channel calibration logic (through its co-simulation
// wrapper, rtl/cosim/gustwake_cal_dual_cosim.v, hyst = 0 and trim_ext = 0 on both channels) and
// two copies of the calib bench's controller (calib_ctrl.v), one a channel, in one model, since
// ngspice loads every model into one process and two such models share their class names.
// Channel A's copy drives rst_n, pd_req and trim_ovr. Both copies see the same clock and ready and
// step on the same cycles whatever they read, so they run in lockstep and differ only in the input
// each searches (vd_a on channel A's decision, vd_b on B's); each done flag is the AND of both.
//   in   [2:0]  = {clk, dec_a, dec_b}                         dec_x: channel x's OUTP
//   out1 [18:0] = {pd, cal, trim_a[6:0], trim_b[6:0], ready,   to the macro's pins, and ready
//                  done1, done2}                               first and second search ended
//   out2 [15:0] = vd_a_uv                                      bench: inputs, signed, in uV
//   out3 [15:0] = vd_b_uv
// Hazard: the d_cosim shim reads each vector bit by bit from an int, so each stays under 32
// bits; Verilator lists ports by container width (up to 8, 16, 32 bits) and in declaration order
// within one width. out2 and out3 (16 bits) come before out1 (17 to 32 bits), so the deck lists
// vd_a's bits, then vd_b's, then out1's, each MSB first.
module dual_calib_tb (
    input  wire [2:0]  in,
    output wire [18:0] out1,
    output wire [15:0] out2,
    output wire [15:0] out3
);
  wire        clk = in[2], dec_a = in[1], dec_b = in[0];
  wire        rst_n, pd_req, trim_ovr, ready;
  wire        rst_n_b, pd_req_b, trim_ovr_b;   // equal to channel A's copy's
  wire        done1_a, done2_a, done1_b, done2_b;
  wire [15:0] vd_a, vd_b;
  wire [16:0] logic_out;  // {pd, cal, trim_a[6:0], trim_b[6:0], ready}

  gustwake_cal_dual_cosim u_logic (
      // {clk, rst_n, pd_req, dec_a, dec_b, trim_ovr, hyst_a, hyst_b, trim_ext_a, trim_ext_b}
      .in ({clk, rst_n, pd_req, dec_a, dec_b, trim_ovr, 2'd0, 2'd0, 7'd0, 7'd0}),
      .out(logic_out)
  );
  assign ready = logic_out[0];

  calib_ctrl u_ctrl_a (
      .clk(clk), .ready(ready), .outp(dec_a),
      .rst_n(rst_n), .pd_req(pd_req), .trim_ovr(trim_ovr), .done1(done1_a), .done2(done2_a),
      .vd_uv(vd_a)
  );

  calib_ctrl u_ctrl_b (
      .clk(clk), .ready(ready), .outp(dec_b),
      .rst_n(rst_n_b), .pd_req(pd_req_b), .trim_ovr(trim_ovr_b), .done1(done1_b),
      .done2(done2_b), .vd_uv(vd_b)
  );

  assign out1 = {logic_out, done1_a & done1_b, done2_a & done2_b};
  assign out2 = vd_a;
  assign out3 = vd_b;
endmodule
