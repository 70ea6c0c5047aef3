// Calibration yield on the model: N_DRAWS wake-ups of the calibration logic (rtl/gustwake_cal.sv)
// beside the model, each with a fresh offset drawn from N(0, OFFSET_SIGMA_MV) and the model's
// input-referred noise in every vote (NOISE_UV). Writes one line a draw to yield.txt: the draw,
// its offset before trim, the code found and the residual threshold (mV, signed, at cal = 0).
// The other parameters come from model_params.svh (scripts/modelcheck.py, at the run's corner).
`timescale 1ns / 1fs
module tb_yield;
  parameter int N_DRAWS = 1000;
  parameter int SEED    = 20261;
  parameter real NOISE_UV = 78.0;   // the comparator's input-referred noise at the run's corner

  logic clk = 1'b0, rst_n = 1'b0, pd_req = 1'b1;
  logic pd, cal, ready, outp, outn;
  logic [6:0] trim;
  real  vin = 0.0;
  integer seed = SEED, fd, i, cycles, t_code;

  gustwake_cal l (.clk(clk), .rst_n(rst_n), .pd_req(pd_req), .dec(outp), .trim_ovr(1'b0),
                  .trim_ext(7'd0), .hyst(2'd0), .pd(pd), .cal(cal), .trim(trim), .ready(ready));
  gustwake_model m (.vin(vin), .clk(clk), .pd(pd), .cal(cal), .trim(trim), .outp(outp), .outn(outn));
  `include "model_params.svh"
  defparam m.NOISE_UV = NOISE_UV;

  always #25 clk = ~clk;

  initial begin
    fd = $fopen("yield.txt", "w");
    if (fd == 0) $fatal(1, "tb_yield: cannot write yield.txt");
    #60 rst_n = 1'b1;
    for (i = 0; i < N_DRAWS; i = i + 1) begin
      pd_req = 1'b1;
      repeat (4) @(negedge clk);
      m.v_os_mv = m.OFFSET_SIGMA_MV * $dist_normal(seed, 0, 1000000) / 1.0e6;
      pd_req = 1'b0;
      cycles = 0;
      while (!ready && cycles < 200) begin
        @(negedge clk);
        cycles = cycles + 1;
      end
      if (!ready) $fatal(1, "tb_yield: draw %0d never ready", i);
      t_code = trim[6] ? trim[5:0] : -trim[5:0];
      $fdisplay(fd, "%0d %0.6f %0d %0.6f", i, m.v_os_mv, t_code, m.threshold_mv(trim, 1'b0));
    end
    $fclose(fd);
    $display("draws = %0d", N_DRAWS);
    $finish;
  end
endmodule
