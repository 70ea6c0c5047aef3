// d_cosim top of the function and power decks: the calibration logic (through its co-simulation
// wrapper, rtl/cosim/gustwake_cal_cosim.v) and the bench controller (function_ctrl.v) in one
// model built by Verilator, since ngspice loads every model into one process and two such models
// share their class names. One input vector and one output vector, each listed MSB first in the
// deck; under 32 bits each, as the d_cosim shim reads them bit by bit from an int.
//   in  [1:0]  = {clk, dec}                       dec: the macro's OUTP
//   out [28:0] = {pd, cal, trim[6:0], ready,      to the macro's pins, and ready
//                 pd_req, done, vd[10:0], errors[5:0]}   bench: vd in 10 uV units
module function_tb (
    input  wire [1:0]  in,
    output wire [28:0] out
);
  wire        clk = in[1], dec = in[0];
  wire        rst_n, pd_req, done, ready;
  wire [10:0] vd;
  wire [5:0]  errors;
  wire [9:0]  logic_out;  // {pd, cal, trim[6:0], ready}

  gustwake_cal_cosim u_logic (
      .in ({clk, rst_n, pd_req, dec, 1'b0, 2'd0, 7'd0}),   // hyst = 0
      .out(logic_out)
  );
  assign ready = logic_out[0];

  function_ctrl u_ctrl (
      .clk(clk), .ready(ready), .outp(dec),
      .rst_n(rst_n), .pd_req(pd_req), .done(done), .vd(vd), .errors(errors)
  );

  assign out = {logic_out, pd_req, done, vd, errors};
endmodule
