// Bench controller of the dual and dual_power decks (bench code, not part of the macro), run in
// ngspice through d_cosim (Verilator). It plays the chip around the two-channel macro: resets the
// calibration logic, holds and releases pd_req, drives both bridges and checks both channels'
// decisions as a user would, on the rising clock edge with ready = 1.
//
// Two wake-ups, each calibrating and followed by 24 decisions of each channel read, two on each
// input; the second runs both patterns negated. Each wake-up's first inputs are applied from the
// release of pd_req onwards, so the first sample with ready = 1 is checked too.
// The inputs change on the falling edge, half a period before the next decision.
//   Channel A (hyst = 3, h = 4 LSB: a window of +-1.0 to +-1.33 mV about its threshold) gets
//   +-0.5 mV, inside the window, approached from both sides, and +-2.5 and +-10 mV, outside it.
//   An input outside expects its sign; one inside expects the last decision made outside.
//   Residual threshold up to 0.16 mV and trim steps up to 0.34 mV leave at least 0.3 mV between
//   each level and the window's edge, and the preamp's 3.7 time constants before the next edge
//   (ss_hot) carry at most 0.3 mV of the previous level.
//   Channel B (hyst = 0) gets +-1 and +-10 mV in an order of its own.
//
// Ports: vd_a, vd_b: the bridges' differential inputs, signed, in 10 uV units (deck DACs turn
// them into volts); errors: wrong decisions of both channels plus checks never made (a ready that
// never rises, or falls during the checks, counts every check left); done: the run ended (or a
// wait timed out); pd_req rises with it, for the power-down part. one_wake = 1 (the power deck):
// the first wake-up's checks only. benches/cosim/dual_tb.v joins it to the calibration logic.
module dual_ctrl (
    input  wire        clk,
    input  wire        ready,
    input  wire        dec_a,      // channel A's OUTP
    input  wire        dec_b,      // channel B's OUTP
    input  wire        one_wake,
    output reg         rst_n,
    output reg         pd_req,
    output reg         done,
    output reg  [11:0] vd_a,
    output reg  [11:0] vd_b,
    output reg  [6:0]  errors
);

  localparam integer NSTEP   = 12;   // pattern steps a wake-up
  localparam integer HOLD    = 2;    // decisions a step is held
  localparam integer NPAT    = NSTEP * HOLD;   // decisions read after a wake-up
  localparam integer RELEASE = 8;    // cycle at which pd_req first falls
  localparam integer TIMEOUT = 200;  // cycles without ready after a release: every check missing
  localparam integer PDHOLD  = 6;    // cycles of power-down between the wake-ups

  localparam [1:0] S_WAIT = 2'd0, S_CHECK = 2'd1, S_PD = 2'd2, S_DONE = 2'd3;

  reg [1:0]  state = S_WAIT;
  reg        round = 1'b0;     // wake-up: 0, 1
  reg [8:0]  cyc = 9'd0;       // cycles since reset, then since the last release
  reg [7:0]  nread = 8'd0;     // decision pairs read in this wake-up
  reg [6:0]  nmade = 7'd0;     // checks made, over all wake-ups (two a pair)
  reg        out_a = 1'b1;     // vd_a lies outside channel A's window
  reg        sexp_a = 1'b0;    // right answer of vd_a if outside, and of vd_b
  reg        sexp_b = 1'b0;
  reg        exp_a = 1'b0;     // right answers of the last rising edge's decisions
  reg        exp_b = 1'b0;

  // Checks not made yet, over the wake-ups that this run makes.
  wire [6:0] nleft = (one_wake ? 7'(2 * NPAT) : 7'(4 * NPAT)) - nmade;

  // Channel A's pattern: {outside, vd}; neg negates the input, not its place about the window.
  function [12:0] pat_a(input integer step, input reg neg);
    reg [11:0] p;
    reg        o;
    begin
      case (step)
        0:  begin p =  12'sd1000; o = 1'b1; end
        1:  begin p =  12'sd50;   o = 1'b0; end
        2:  begin p = -12'sd50;   o = 1'b0; end
        3:  begin p = -12'sd250;  o = 1'b1; end
        4:  begin p = -12'sd50;   o = 1'b0; end
        5:  begin p =  12'sd50;   o = 1'b0; end
        6:  begin p =  12'sd250;  o = 1'b1; end
        7:  begin p = -12'sd50;   o = 1'b0; end
        8:  begin p = -12'sd1000; o = 1'b1; end
        9:  begin p =  12'sd50;   o = 1'b0; end
        10: begin p =  12'sd250;  o = 1'b1; end
        default: begin p = -12'sd250; o = 1'b1; end
      endcase
      pat_a = {o, neg ? -p : p};
    end
  endfunction

  // Channel B's pattern.
  function [11:0] pat_b(input integer step, input reg neg);
    reg [11:0] p;
    begin
      case (step)
        0:  p = -12'sd100;
        1:  p =  12'sd1000;
        2:  p = -12'sd1000;
        3:  p =  12'sd100;
        4:  p = -12'sd100;
        5:  p =  12'sd100;
        6:  p = -12'sd1000;
        7:  p =  12'sd1000;
        8:  p =  12'sd100;
        9:  p = -12'sd100;
        10: p = -12'sd1000;
        default: p = 12'sd1000;
      endcase
      pat_b = neg ? -p : p;
    end
  endfunction

  function pos(input reg [11:0] v);
    pos = ~v[11] && (v != 12'd0);
  endfunction

  // Inputs of decision i after wake-up r: {outside_a, right_a, vd_a, right_b, vd_b}.
  function [26:0] stim(input integer i, input reg r);
    reg [12:0] pa;
    reg [11:0] b;
    begin
      pa   = pat_a(i / HOLD, r);
      b    = pat_b(i / HOLD, r);
      stim = {pa[12], pos(pa[11:0]), pa[11:0], pos(b), b};
    end
  endfunction

  initial begin
    rst_n = 1'b0; pd_req = 1'b1; done = 1'b0; errors = 7'd0;
    {out_a, sexp_a, vd_a, sexp_b, vd_b} = stim(0, 1'b0);
  end

  wire       wrong_a = (dec_a != exp_a);
  wire       wrong_b = (dec_b != exp_b);
  wire [6:0] wrong   = 7'(wrong_a) + 7'(wrong_b);

  always @(posedge clk) begin
    if (cyc != 9'h1ff) cyc <= cyc + 9'd1;
    if (state == S_WAIT && round == 1'b0) begin
      if (cyc == 9'd3) rst_n <= 1'b1;
      if (cyc == 9'(RELEASE)) pd_req <= 1'b0;
    end
    case (state)
      S_WAIT: begin
        if (ready && !pd_req) begin
          state  <= S_CHECK;
          // dec_a, dec_b: the decisions of the last rising edge, on exp_a's and exp_b's inputs
          nread  <= 8'd1;
          nmade  <= nmade + 7'd2;
          errors <= errors + wrong;
        end else if (cyc > 9'(RELEASE + TIMEOUT)) begin
          errors <= errors + nleft;
          state  <= S_DONE;
          done   <= 1'b1;
          pd_req <= 1'b1;
        end
      end
      S_CHECK: begin
        if (!ready) begin
          errors <= errors + nleft;
          state  <= S_DONE;
          done   <= 1'b1;
          pd_req <= 1'b1;
        end else begin
          nread  <= nread + 8'd1;
          nmade  <= nmade + 7'd2;
          errors <= errors + wrong;
          if (32'(nread) == NPAT - 1) begin
            pd_req <= 1'b1;
            cyc    <= 9'd0;
            if (round || one_wake) begin
              state <= S_DONE;
              done  <= 1'b1;
            end else state <= S_PD;
          end
        end
      end
      S_PD: begin
        if (cyc == 9'(PDHOLD)) begin
          pd_req <= 1'b0;
          round  <= 1'b1;
          nread  <= 8'd0;
          cyc    <= 9'(RELEASE);  // the timeout counts from this release
          state  <= S_WAIT;
        end
      end
      default: ;
    endcase
    // right answers of the decisions taken on this edge
    if (out_a) exp_a <= sexp_a;
    exp_b <= sexp_b;
  end

  // Progress lines, one a microsecond of simulated time; no "=" in them, so that nothing reads
  // them as figures.
  reg [15:0] tick = 16'd0;
  always @(posedge clk) begin
    tick <= tick + 16'd1;
    if (tick % 16'd20 == 16'd19)
      case (state)
        S_WAIT:  $display("progress: %0d us simulated, wake-up %0d, waiting for ready", (tick + 1) / 20, round + 2'd1);
        S_CHECK: $display("progress: %0d us simulated, wake-up %0d, checking decisions", (tick + 1) / 20, round + 2'd1);
        S_PD:    $display("progress: %0d us simulated, power-down between wake-ups", (tick + 1) / 20);
        default: $display("progress: %0d us simulated, done", (tick + 1) / 20);
      endcase
  end

  always @(negedge clk)
    case (state)
      S_CHECK: {out_a, sexp_a, vd_a, sexp_b, vd_b} <= stim(32'(nread), round);
      S_PD:    {out_a, sexp_a, vd_a, sexp_b, vd_b} <= stim(0, 1'b1);
      default: ;
    endcase
endmodule
