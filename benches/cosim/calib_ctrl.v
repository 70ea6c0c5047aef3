// Bench controller of the calib deck (bench code, not part of the macro), run in ngspice through
// d_cosim (Verilator). Both threshold searches and the calibration run in one transient (review
// table, DR-13), one search step a clock cycle:
//   1. reset; wake with trim_ovr = 1 and trim_ext = 0 (the deck ties trim_ext low): code 0;
//   2. after ready, a binary search of the bridge input over +-20 mV in 12 steps: the threshold
//      before trim (raw offset), held on vd when done1 rises;
//   3. pd_req for 4 cycles with trim_ovr = 0, then wake: the logic calibrates;
//   4. after ready, a binary search over +-1 mV in 8 steps: the residual threshold, held on vd
//      when done2 rises.
// A search step: the input is set on a falling edge, the macro decides on the next rising edge,
// and the decision (OUTP = 1: input above the threshold) is read on the falling edge after it.
//
// vd_uv: the bridge's differential input, signed, in microvolts. benches/cosim/calib_tb.v joins
// the controller to the calibration logic for d_cosim.
module calib_ctrl (
    input  wire               clk,
    input  wire               ready,
    input  wire               outp,
    output reg                rst_n,
    output reg                pd_req,
    output reg                trim_ovr,
    output reg                done1,
    output reg                done2,
    output reg  signed [15:0] vd_uv
);
  initial begin
    rst_n = 1'b0; pd_req = 1'b1; trim_ovr = 1'b1; done1 = 1'b0; done2 = 1'b0; vd_uv = 16'sd0;
  end
  reg [8:0]  cyc = 9'd0;
  reg [2:0]  phase = 3'd0;   // 0 wake 1, 1 search 1, 2 hold and power-down, 3 wake 2, 4 search 2, 5 end
  reg [3:0]  step = 4'd0;
  reg [3:0]  wait_cnt = 4'd0;

  // Step sizes in microvolts: search 1 halves from 10 mV (sum about 20 mV), search 2 from 0.5 mV.
  function signed [15:0] step_uv(input [2:0] ph, input [3:0] k);
    if (ph == 3'd1) step_uv = 16'sd10000 >>> k;
    else            step_uv = 16'sd500 >>> k;
  endfunction

  always @(negedge clk) begin
    if (cyc != 9'h1ff) cyc <= cyc + 9'd1;
    if (cyc == 9'd3) rst_n <= 1'b1;
    case (phase)
      3'd0: begin
        if (cyc == 9'd8) pd_req <= 1'b0;
        if (ready && !pd_req) begin phase <= 3'd1; step <= 4'd0; vd_uv <= 16'sd0; end
      end
      3'd1, 3'd4: begin
        // outp: the decision on the input set one cycle ago
        vd_uv <= outp ? vd_uv - step_uv(phase, step) : vd_uv + step_uv(phase, step);
        if (step == ((phase == 3'd1) ? 4'd11 : 4'd7)) begin
          if (phase == 3'd1) begin done1 <= 1'b1; phase <= 3'd2; wait_cnt <= 4'd0; end
          else begin done2 <= 1'b1; phase <= 3'd5; end
        end
        step <= step + 4'd1;
      end
      3'd2: begin
        // hold the raw threshold on vd for two cycles, then power down for four
        wait_cnt <= wait_cnt + 4'd1;
        if (wait_cnt == 4'd2) begin pd_req <= 1'b1; trim_ovr <= 1'b0; vd_uv <= 16'sd0; end
        if (wait_cnt == 4'd6) begin pd_req <= 1'b0; phase <= 3'd3; end
      end
      3'd3: begin
        if (ready && !pd_req) begin phase <= 3'd4; step <= 4'd0; vd_uv <= 16'sd0; end
      end
      default: ;
    endcase
  end

endmodule
