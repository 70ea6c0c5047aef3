// Bench controller of the function and power decks (bench code, not part of the macro), run in
// ngspice through d_cosim (Verilator). It plays the chip around the macro: resets the calibration
// logic, holds and releases pd_req, drives the bridge input and checks the decisions as a user
// would, on the rising clock edge with ready = 1.
//
// Two wake-ups, each followed by 24 checks: eight inputs of +-1 mV and +-10 mV, each held for
// three decisions; the second wake-up runs the same pattern negated. Each wake-up's first input is
// applied from the release of pd_req onwards, so the first sample with ready = 1 is checked too
// (review table, R2-2: a ready that rose with the last calibration vote still in
// OUTP reads that vote; whichever its value, one of the two wake-ups starts on the other sign).
// The input changes on the falling edge, half a period before the next decision.
//
// Ports: vd: the bridge's differential input, signed, in units of 10 uV (a deck DAC turns it into
// volts); errors: wrong decisions plus checks never made (a ready that never rises, or falls
// during the checks, counts every check left); done: both patterns ended (or a wait timed out);
// pd_req rises with it, for the power-down part. benches/cosim/function_tb.v joins it to the
// calibration logic for d_cosim.
module function_ctrl (
    input  wire        clk,
    input  wire        ready,
    input  wire        outp,
    output reg         rst_n,
    output reg         pd_req,
    output reg         done,
    output reg  [10:0] vd,
    output reg  [5:0]  errors
);

  localparam integer NCHECK  = 24;   // checks a wake-up
  localparam integer NROUND  = 2;    // wake-ups
  localparam integer HOLD    = 3;    // decisions an input is held
  localparam integer RELEASE = 8;    // cycle at which pd_req first falls
  localparam integer TIMEOUT = 200;  // cycles without ready after a release: every check missing
  localparam integer PDHOLD  = 6;    // cycles of power-down between the wake-ups

  localparam [1:0] S_WAIT = 2'd0, S_CHECK = 2'd1, S_PD = 2'd2, S_DONE = 2'd3;

  reg [1:0]  state = S_WAIT;
  reg        round = 1'b0;
  reg [8:0]  cyc = 9'd0;       // cycles since reset, then since the last release
  reg [7:0]  nchecked = 8'd0;  // checks made in this wake-up
  reg [7:0]  nleft;            // checks not made yet, over all wake-ups
  reg        exp_dec = 1'b0;   // sign of the input the latch decided on at the last rising edge

  function [10:0] pattern(input integer i, input reg neg);
    reg [10:0] p;
    begin
      case (i)
        0: p = -11'sd1000;
        1: p =  11'sd100;
        2: p = -11'sd100;
        3: p =  11'sd1000;
        4: p = -11'sd100;
        5: p =  11'sd100;
        6: p =  11'sd1000;
        default: p = -11'sd1000;
      endcase
      pattern = neg ? -p : p;
    end
  endfunction

  initial begin
    rst_n = 1'b0; pd_req = 1'b1; done = 1'b0; errors = 6'd0; vd = pattern(0, 1'b0);
    nleft = 8'(NCHECK * NROUND);
  end

  always @(posedge clk) begin
    if (cyc != 9'h1ff) cyc <= cyc + 9'd1;
    if (state == S_WAIT && round == 1'b0) begin
      if (cyc == 9'd3) rst_n <= 1'b1;
      if (cyc == 9'(RELEASE)) pd_req <= 1'b0;
    end
    case (state)
      S_WAIT: begin
        if (ready && !pd_req) begin
          state <= S_CHECK;
          // outp: the decision of the last rising edge, taken on exp_dec's input
          nchecked <= 8'd1;
          nleft    <= nleft - 8'd1;
          if (outp != exp_dec) errors <= errors + 6'd1;
        end else if (cyc > 9'(RELEASE + TIMEOUT)) begin
          errors <= errors + 6'(nleft);
          nleft  <= 8'd0;
          state  <= S_DONE;
          done   <= 1'b1;
          pd_req <= 1'b1;
        end
      end
      S_CHECK: begin
        if (!ready) begin
          errors <= errors + 6'(nleft);
          nleft  <= 8'd0;
          state  <= S_DONE;
          done   <= 1'b1;
          pd_req <= 1'b1;
        end else begin
          nchecked <= nchecked + 8'd1;
          nleft    <= nleft - 8'd1;
          if (outp != exp_dec) errors <= errors + 6'd1;
          if (nchecked == 8'(NCHECK - 1)) begin
            pd_req <= 1'b1;
            cyc    <= 9'd0;
            if (round == 1'b0) state <= S_PD;
            else begin state <= S_DONE; done <= 1'b1; end
          end
        end
      end
      S_PD: begin
        if (cyc == 9'(PDHOLD)) begin
          pd_req   <= 1'b0;
          round    <= 1'b1;
          nchecked <= 8'd0;
          cyc      <= 9'(RELEASE);  // the timeout counts from this release
          state    <= S_WAIT;
        end
      end
      default: ;
    endcase
    exp_dec <= ~vd[10] && (vd != 11'd0);
  end

  // Progress lines for the main job (make main), one a microsecond of simulated time; no "=" in
  // them, so that nothing reads them as figures.
  reg [15:0] tick = 16'd0;
  always @(posedge clk) begin
    tick <= tick + 16'd1;
    if (tick % 16'd20 == 16'd19)
      case (state)
        S_WAIT:  $display("progress: %0d us simulated, wake-up %0d of 2, calibrating", (tick + 1) / 20, round + 1);
        S_CHECK: $display("progress: %0d us simulated, wake-up %0d of 2, checking decisions", (tick + 1) / 20, round + 1);
        S_PD:    $display("progress: %0d us simulated, power-down between wake-ups", (tick + 1) / 20);
        default: $display("progress: %0d us simulated, pattern done", (tick + 1) / 20);
      endcase
  end

  always @(negedge clk)
    case (state)
      S_CHECK: vd <= pattern(32'(nchecked) / HOLD, round);
      S_PD:    vd <= pattern(0, 1'b1);
      default: ;
    endcase
endmodule
