// Bench controller of the function and power decks (bench code, not part of the macro), run in
// ngspice through d_cosim (Verilator). It plays the chip around the macro: resets the calibration
// logic, holds and releases pd_req, drives the bridge input and checks the decisions as a user
// would, on the rising clock edge with ready = 1 (the review case on ready: the first such sample
// must already hold a decision taken on the bridge input).
//
// Ports: vd: the bridge's differential input, signed, in units of 10 uV (a deck DAC turns it into
// volts); errors: wrong decisions plus checks never made (a missing ready counts every check);
// done: the pattern ended (or timed out); pd_req rises with it, for the power-down part.
// benches/cosim/function_tb.v joins it to the calibration logic for d_cosim.
//
// Pattern: eight inputs of +-1 mV and +-10 mV, each held for three decisions (24 checks). The
// first input is applied from release onwards, so the first valid sample is checked too. The input
// changes on the falling edge, half a period before the next decision.
module function_ctrl (
    input  wire        clk,
    input  wire        ready,
    input  wire        outp,
    output reg         rst_n,
    output reg         pd_req,
    output reg         done,
    output reg  [10:0] vd,
    output reg  [4:0]  errors
);

  localparam integer NCHECK  = 24;
  localparam integer HOLD    = 3;
  localparam integer RELEASE = 8;    // cycle at which pd_req falls
  localparam integer TIMEOUT = 200;  // cycles after release without ready: every check missing

  reg [8:0]  cyc = 9'd0;
  reg [7:0]  nchecked = 8'd0;
  reg        exp_dec = 1'b0;   // sign of the input the latch decided on at the last rising edge
  reg        started = 1'b0;   // at least one rising edge with ready = 1 seen

  function [10:0] pattern(input integer i);
    case (i)
      0: pattern = -11'sd1000;
      1: pattern =  11'sd100;
      2: pattern = -11'sd100;
      3: pattern =  11'sd1000;
      4: pattern = -11'sd100;
      5: pattern =  11'sd100;
      6: pattern =  11'sd1000;
      default: pattern = -11'sd1000;
    endcase
  endfunction

  initial begin
    rst_n = 1'b0; pd_req = 1'b1; done = 1'b0; errors = 5'd0; vd = pattern(0);
  end

  always @(posedge clk) begin
    if (cyc != 9'h1ff) cyc <= cyc + 9'd1;
    if (cyc == 9'd3) rst_n <= 1'b1;
    if (cyc == 9'(RELEASE)) pd_req <= 1'b0;
    if (!done) begin
      if (ready && !pd_req) begin
        // outp now holds the decision of the last rising edge, taken on exp_dec's input.
        started  <= 1'b1;
        nchecked <= nchecked + 8'd1;
        if (outp != exp_dec) errors <= errors + 5'd1;
        if (nchecked == 8'(NCHECK - 1)) begin
          done   <= 1'b1;
          pd_req <= 1'b1;
        end
      end else if (started || cyc > 9'(RELEASE + TIMEOUT)) begin
        // ready fell or never came: count what is left as missing decisions
        errors <= errors + 5'(8'(NCHECK) - nchecked);
        done   <= 1'b1;
        pd_req <= 1'b1;
      end
    end
    exp_dec <= ~vd[10] && (vd != 11'd0);
  end

  always @(negedge clk)
    if (ready && !done) vd <= pattern(32'(nchecked) / HOLD);

endmodule
