// Bench controller of the crosstalk deck (bench code, not part of the macro), run in ngspice
// through d_cosim (Verilator). The two-channel macro runs with PD = CAL = 0; channel B sits at
// code +63 (static in the deck) with no hysteresis, and this controller finds B's threshold by
// B's own decisions while it plays channel A about code +32 with hyst = 3 (h = 4 LSB), as the
// logic does in run mode: A's code after each decision is 28 after OUTP_A = 1 and 36 after 0,
// set on the falling edge.
//
// Everything changes on the falling edge and is read on the next one (the decision of the rising
// edge between). A successive-approximation search of B's input (vd_b, microvolts) takes a
// decision, then steps down after OUTP_B = 1 (input above the threshold) and up after 0.
//   coarse  A held; vd_b from 16384 uV, steps 8192 down to 1 uV, one cycle a step: the centre c
//           of the fine searches (range 1 to 32767 uV)
//   fine    from c, steps 128 down to 1 uV, one decision every STEP cycles (range c +-255 uV);
//           five of them: A held (warm-up, not compared), A held, A flipping 0 to 1 on every
//           decision used, A flipping 1 to 0, A held again
// Hazard: the first fine search after the coarse one ends 6 uV off the three after it with A held
// throughout (tt, schematic): its history differs from theirs. So a warm-up search runs first.
// A held: its input at +20 mV, so OUTP_A = 1 and its code stays 28. A flipping: its input 0 and
// +20 mV on alternate cycles, about its threshold near +9 mV, so its latch flips and its code
// steps 8 LSB on every edge. STEP is even, so A's input at every used edge is the one the search
// asks for. Each fine search starts after PRE cycles at c with A already in its mode.
// A's decisions are checked from the warm-up search on: aerr counts those that were not the sign
// of its input (saturates at 15).
//
// slow = 1 (the deck's settling check): four cycles a fine step instead of two.
//
//   in   [3:0]  = {clk, dec_a, dec_b, slow}                        dec_x: channel x's OUTP
//   out1 [17:0] = {done[5:0], aerr[3:0], ts_a, tm_a[5:0], a20}      done: {coarse, warm, held,
//                                                                   rise, fall, held2}; a20: A at
//                                                                   +20 mV
//   out2 [16:0] = vd_b, signed, microvolts
// Hazard: the d_cosim shim reads each vector bit by bit from an int, so each stays under 32 bits;
// both outputs sit in Verilator's 17-to-32-bit container and keep their declaration order.
module crosstalk_ctrl (
    input  wire [3:0]  in,
    output wire [17:0] out1,
    output wire [16:0] out2
);
  wire clk = in[3], dec_a = in[2], dec_b = in[1], slow = in[0];

  localparam [7:0] INIT = 8'd6;    // cycles before the coarse search: latches set, VBD within 0.3 uV (tt)
  localparam [7:0] PRE  = 8'd4;    // cycles at c before each fine search, A in its mode
  localparam [3:0] NC   = 4'd14;   // coarse decisions
  localparam [3:0] NF   = 4'd8;    // fine decisions

  // phases: 0 init, 1 coarse, 2..6 fine (warm, held, rise, fall, held2), 7 end
  reg        [2:0]  phase = 3'd0;
  reg        [7:0]  cyc = 8'd0;      // cycles in this phase
  reg        [3:0]  k = 4'd0;        // decisions taken in this search
  reg signed [16:0] vd_b = 17'sd16384;
  reg signed [16:0] c = 17'sd0;
  reg        [5:0]  done = 6'd0;
  reg        [3:0]  aerr = 4'd0;
  reg               a20 = 1'b1;      // A's input at the coming rising edge
  reg               ts_a = 1'b1;
  reg        [5:0]  tm_a = 6'd28;

  wire [7:0] step_cyc = slow ? 8'd4 : 8'd2;

  // A's input for the edge whose decision is read at count n of phase p: the search's choice at
  // the counts that read a fine step's decision, alternating before them; +20 mV when held.
  function a20_for(input [2:0] p, input [7:0] n);
    reg [7:0] d;   // cycles to the next count that reads a step
    begin
      if (n < PRE) d = PRE - n;
      else d = (step_cyc - (n - PRE) % step_cyc) % step_cyc;
      if (p == 3'd4) a20_for = ~d[0];        // rise: 0, then +20 mV at the edge used
      else if (p == 3'd5) a20_for = d[0];    // fall: +20 mV, then 0
      else a20_for = 1'b1;
    end
  endfunction

  reg [2:0] pn;   // phase and count at the next falling edge
  reg [7:0] cn;

  always @(negedge clk) begin
    // A: check the decision just made; its code for the next edge (hysteresis about +32)
    if (phase >= 3'd2 && phase <= 3'd6 && dec_a != a20 && aerr != 4'd15) aerr <= aerr + 4'd1;
    tm_a <= dec_a ? 6'd28 : 6'd36;
    pn = phase;
    cn = cyc + 8'd1;
    case (phase)
      3'd0: if (cyc == INIT - 8'd1) begin pn = 3'd1; cn = 8'd0; end
      3'd1: begin
        // one decision a cycle from vd_b's first value, set from the start
        vd_b <= dec_b ? vd_b - (17'sd8192 >>> k) : vd_b + (17'sd8192 >>> k);
        k    <= k + 4'd1;
        if (k == NC - 4'd1) begin
          c    <= dec_b ? vd_b - 17'sd1 : vd_b + 17'sd1;
          done <= done | 6'b100000;
          k    <= 4'd0;
          pn = 3'd2; cn = 8'd0;
        end
      end
      3'd2, 3'd3, 3'd4, 3'd5, 3'd6: begin
        // count 0 puts back c after the last search's result; a step every step_cyc cycles from
        // count PRE on
        if (cyc == 8'd0) vd_b <= c;
        else if (cyc >= PRE && (cyc - PRE) % step_cyc == 8'd0) begin
          vd_b <= dec_b ? vd_b - (17'sd128 >>> k) : vd_b + (17'sd128 >>> k);
          k    <= k + 4'd1;
          if (k == NF - 4'd1) begin
            done <= done | (6'b010000 >> (phase - 3'd2));
            k    <= 4'd0;
            pn = phase + 3'd1; cn = 8'd0;
          end
        end
      end
      default: ;
    endcase
    phase <= pn;
    cyc   <= cn;
    a20   <= a20_for(pn, cn);
    // progress lines, no "=" in them, so that nothing reads them as figures
    if (pn != phase)
      case (phase)
        3'd1:    $display("progress: coarse search ended");
        3'd2:    $display("progress: warm-up search ended");
        3'd3:    $display("progress: fine search with A held ended");
        3'd4:    $display("progress: fine search with A flipping 0 to 1 ended");
        3'd5:    $display("progress: fine search with A flipping 1 to 0 ended");
        3'd6:    $display("progress: second fine search with A held ended");
        default: ;
      endcase
  end

  assign out1 = {done, aerr, ts_a, tm_a, a20};
  assign out2 = vd_b;
endmodule
