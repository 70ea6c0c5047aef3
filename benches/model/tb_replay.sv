// Replay on the model of one noisy transistor calibration (scripts/noisecal.py): the calibration
// logic wakes beside the model with the transistors' offset before trim (V_OS_MV) and, at the j-th
// decision with cal = 1, the same noise sample that the transistor run applied at that decision
// (noise.txt, one sample a clock cycle in mV, sample K_FIRST + j). The noise enters as a shift of
// the threshold set on the falling edge before each decision (v_d = -th + n). Prints the code
// found and the residual threshold at cal = 0. Parameters come from model_params.svh.
`timescale 1ns / 1fs
module tb_replay;
  parameter real V_OS_MV = 0.0;
  parameter int  K_FIRST = 0;
  parameter int  N_SAMPLES = 400;

  logic clk = 1'b0, rst_n = 1'b0, pd_req = 1'b1;
  logic pd, cal, ready, outp, outn;
  logic [6:0] trim;
  real  vin = 0.0, noise[0:N_SAMPLES-1];
  integer fd, k, j = 0, cycles = 0, t_code, got;

  gustwake_cal l (.clk(clk), .rst_n(rst_n), .pd_req(pd_req), .dec(outp), .trim_ovr(1'b0),
                  .trim_ext(7'd0), .hyst(2'd0), .pd(pd), .cal(cal), .trim(trim), .ready(ready));
  gustwake_model m (.vin(vin), .clk(clk), .pd(pd), .cal(cal), .trim(trim), .outp(outp), .outn(outn));
  `include "model_params.svh"
  defparam m.NOISE_UV = 0.0;

  always #25 clk = ~clk;

  always @(negedge clk) begin
    #1;
    if (cal && !pd) begin
      if (K_FIRST + j >= N_SAMPLES) $fatal(1, "tb_replay: noise.txt too short");
      m.v_os_mv = V_OS_MV - noise[K_FIRST + j];
      j = j + 1;
    end else begin
      m.v_os_mv = V_OS_MV;
    end
  end

  initial begin
    fd = $fopen("noise.txt", "r");
    if (fd == 0) $fatal(1, "tb_replay: no noise.txt");
    for (k = 0; k < N_SAMPLES; k = k + 1) begin
      got = $fscanf(fd, "%f\n", noise[k]);
      if (got != 1) $fatal(1, "tb_replay: noise.txt line %0d unread", k + 1);
    end
    $fclose(fd);
    #60 rst_n = 1'b1;
    repeat (4) @(negedge clk);
    pd_req = 1'b0;
    while (!ready && cycles < 200) begin
      @(negedge clk);
      cycles = cycles + 1;
    end
    if (!ready) $fatal(1, "tb_replay: never ready");
    #2;
    t_code = trim[6] ? trim[5:0] : -trim[5:0];
    $display("model_code = %0d", t_code);
    $display("model_residual_mv = %0.6f", (m.threshold_mv(trim, 1'b0) < 0.0) ? -m.threshold_mv(trim, 1'b0)
                                                                             : m.threshold_mv(trim, 1'b0));
    $display("model_votes = %0d", j);
    $finish;
  end
endmodule
