// Model bench of the decision delay, as the delay bench drives the transistors: the model in run
// mode at code 0, -1 mV for five cycles, then +L and -L for one cycle each, set on falling edges.
// Prints the model's delay from the rising clock edge to each OUTP edge. Parameters come from
// model_params.svh (written by scripts/modelcheck.py at the run's corner); the offset is the
// transistors' threshold at code 0 (V_OS_MV), the noise off.
`timescale 1ns / 1fs
module tb_delay;
  parameter real V_OS_MV = 0.0;   // the transistors' threshold at code 0
  logic clk = 1'b0, outp, outn;
  real  vin = -1.0e-3;
  real  t_edge, levels[6];
  integer j;

  gustwake_model m (.vin(vin), .clk(clk), .pd(1'b0), .cal(1'b0), .trim(7'd0), .outp(outp), .outn(outn));
  `include "model_params.svh"
  defparam m.NOISE_UV = 0.0;

  always #25 clk = ~clk;
  always @(posedge clk) t_edge = $realtime;

  initial begin
    #1 m.v_os_mv = V_OS_MV;
    levels[0] = 1.0; levels[1] = 2.0; levels[2] = 4.0; levels[3] = 8.0; levels[4] = 16.0; levels[5] = 32.0;
    repeat (5) @(negedge clk);
    for (j = 0; j < 6; j = j + 1) begin
      vin = levels[j] * 1.0e-3;
      @(posedge outp);
      $display("model_up_%0dmv_ns = %0.5f", $rtoi(levels[j]), $realtime - t_edge);
      @(negedge clk);
      vin = -levels[j] * 1.0e-3;
      @(negedge outp);
      $display("model_dn_%0dmv_ns = %0.5f", $rtoi(levels[j]), $realtime - t_edge);
      @(negedge clk);
    end
    $finish;
  end

  // A decision that never comes is a failure, not a zero.
  initial begin
    #2000;
    $display("tb_delay: no decision by 2 us");
    $fatal(1);
  end
endmodule
