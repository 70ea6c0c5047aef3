// Bench controller of the threshold deck (bench code, not part of the macro), run in ngspice
// through d_cosim (Verilator). With the macro clocked in run mode (PD = 0, CAL = 0), it sets the
// trim codes t = -1, 0 and +1 in turn (TS and TM0; TM5..TM1 stay 0) and finds the clocked
// threshold at each by a binary search of the bridge input over +-2 mV in 10 steps, one step a
// cycle (review table, DR-7 and DR-9: the clocked steps beside the DC trim bench's).
// A step: input set on a falling edge, decision on the next rising edge, read on the falling
// edge after it (OUTP = 1: input above the threshold).
//
// in  [1:0]  = {clk, outp}
// out [20:0] = {ts, tm0, done_m1, done_0, done_p1, vd_uv[15:0]}  (vd_uv signed, microvolts)
module threshold_ctrl (
    input  wire [1:0]  in,
    output wire [20:0] out
);
  wire clk = in[1], outp = in[0];

  reg               ts = 1'b0, tm0 = 1'b1;       // t = -1 first
  reg [2:0]         done = 3'b000;               // {done_m1, done_0, done_p1}
  reg signed [15:0] vd_uv = 16'sd0;
  reg [1:0]         code = 2'd0;                 // 0: t = -1, 1: t = 0, 2: t = +1, 3: end
  reg [3:0]         step = 4'd0;
  reg [3:0]         wait_cnt = 4'd0;
  reg               searching = 1'b0;

  always @(negedge clk) begin
    if (!searching) begin
      // let the preamp settle on the new code for 8 cycles, input at zero
      wait_cnt <= wait_cnt + 4'd1;
      if (wait_cnt == 4'd8 && code != 2'd3) begin
        searching <= 1'b1; step <= 4'd0; vd_uv <= 16'sd0; wait_cnt <= 4'd0;
      end
    end else begin
      vd_uv <= outp ? vd_uv - (16'sd1000 >>> step) : vd_uv + (16'sd1000 >>> step);
      step  <= step + 4'd1;
      if (step == 4'd9) begin
        searching <= 1'b0;
        wait_cnt  <= 4'd0;
        done      <= done | (3'b100 >> code);
        code      <= code + 2'd1;
        // next code: 0, then +1
        if (code == 2'd0) begin ts <= 1'b0; tm0 <= 1'b0; end
        if (code == 2'd1) begin ts <= 1'b1; tm0 <= 1'b1; end
      end
    end
  end

  assign out = {ts, tm0, done, vd_uv};
endmodule
