// d_cosim top of the dual and dual_power decks: the two-channel calibration logic (through its
// co-simulation wrapper, rtl/cosim/gustwake_cal_dual_cosim.v) and the bench controller
// (dual_ctrl.v) in one model built by Verilator, since ngspice loads every model into one process
// and two such models share their class names. Channel A runs at hyst = 3 (h = 4 LSB), channel B
// at hyst = 0; no override (trim_ovr = 0).
//   in   [3:0]  = {clk, dec_a, dec_b, one_wake}       dec_x: channel x's OUTP
//   out1 [25:0] = {pd, cal, trim_a[6:0], trim_b[6:0], ready,    to the macro's pins, and ready
//                  pd_req, done, errors[6:0]}                   bench
//   out2 [23:0] = {vd_a[11:0], vd_b[11:0]}                      bench: inputs in 10 uV units
// Hazard: the d_cosim shim reads each vector bit by bit from an int, so each stays under 32
// bits; Verilator lists ports by container width (up to 8, 16, 32 bits) and in declaration order
// within one width. out1 and out2 are both 17 to 32 bits wide, so the deck lists out1's bits and
// then out2's, each MSB first.
module dual_tb (
    input  wire [3:0]  in,
    output wire [25:0] out1,
    output wire [23:0] out2
);
  wire        clk = in[3], dec_a = in[2], dec_b = in[1], one_wake = in[0];
  wire        rst_n, pd_req, done, ready;
  wire [11:0] vd_a, vd_b;
  wire [6:0]  errors;
  wire [16:0] logic_out;  // {pd, cal, trim_a[6:0], trim_b[6:0], ready}

  gustwake_cal_dual_cosim u_logic (
      // {clk, rst_n, pd_req, dec_a, dec_b, trim_ovr, hyst_a, hyst_b, trim_ext_a, trim_ext_b}
      .in ({clk, rst_n, pd_req, dec_a, dec_b, 1'b0, 2'd3, 2'd0, 7'd0, 7'd0}),
      .out(logic_out)
  );
  assign ready = logic_out[0];

  dual_ctrl u_ctrl (
      .clk(clk), .ready(ready), .dec_a(dec_a), .dec_b(dec_b), .one_wake(one_wake),
      .rst_n(rst_n), .pd_req(pd_req), .done(done), .vd_a(vd_a), .vd_b(vd_b), .errors(errors)
  );

  assign out1 = {logic_out, pd_req, done, errors};
  assign out2 = {vd_a, vd_b};
endmodule
