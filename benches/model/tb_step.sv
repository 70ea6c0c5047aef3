// Model bench of the hysteresis step's settling, as the model check's step deck drives the
// transistors: code 34 held, then 26 from a falling edge (the transition md); the trim shift at
// the next rising edge, 25 ns later, as a share of the step. The model is linear in the step, so
// one transition serves. Parameters come from model_params.svh (scripts/modelcheck.py).
`timescale 1ns / 1fs
module tb_step;
  logic clk = 1'b0;
  logic [6:0] trim = 7'b1_100010;   // +34: TS, TM5, TM1
  real  u_old, u_new;

  gustwake_model m (.vin(0.0), .clk(clk), .pd(1'b0), .cal(1'b0), .trim(trim), .outp(), .outn());
  `include "model_params.svh"
  defparam m.NOISE_UV = 0.0;

  always #25 clk = ~clk;

  initial begin
    repeat (40) @(negedge clk);
    u_old = m.shift_mv(trim);
    u_new = m.shift_mv(7'b1_011010);
    trim = 7'b1_011010;             // +26: TS, TM4, TM3, TM1
    @(posedge clk);
    $display("model_share_md_25ns = %0.8f", (m.shift_now_mv($realtime) - u_new) / (u_old - u_new));
    $finish;
  end
endmodule
