// Calibration yield of the two-channel logic on the model: N_DRAWS wake-ups of gustwake_cal_dual
// beside two models (channels a and b), each wake-up with a fresh offset for each channel drawn
// from N(0, OFFSET_SIGMA_MV), the same corner parameters (model_params_dual.svh) and the model's
// input-referred noise in every vote of each (NOISE_UV, separate noise seeds). hyst_a = hyst_b = 0.
// Writes one line a wake-up to yield_dual.txt: the wake-up, then for a and for b the offset before
// trim, the code found and the residual threshold (mV, signed, at cal = 0).
`timescale 1ns / 1fs
module tb_yield_dual;
  parameter int N_DRAWS = 1000;
  parameter int SEED    = 20262;
  parameter real NOISE_UV = 78.0;   // the comparator's input-referred noise at the run's corner

  logic clk = 1'b0, rst_n = 1'b0, pd_req = 1'b1;
  logic pd, cal, ready, outp_a, outn_a, outp_b, outn_b;
  logic [6:0] trim_a, trim_b;
  real  vin = 0.0;
  integer seed = SEED, fd, i, cycles, t_a, t_b;

  gustwake_cal_dual l (.clk(clk), .rst_n(rst_n), .pd_req(pd_req), .dec_a(outp_a), .dec_b(outp_b),
                       .trim_ovr(1'b0), .trim_ext_a(7'd0), .trim_ext_b(7'd0), .hyst_a(2'd0),
                       .hyst_b(2'd0), .pd(pd), .cal(cal), .trim_a(trim_a), .trim_b(trim_b),
                       .ready(ready));
  gustwake_model #(.SEED(1)) ma (.vin(vin), .clk(clk), .pd(pd), .cal(cal), .trim(trim_a),
                                 .outp(outp_a), .outn(outn_a));
  gustwake_model #(.SEED(104729)) mb (.vin(vin), .clk(clk), .pd(pd), .cal(cal), .trim(trim_b),
                                      .outp(outp_b), .outn(outn_b));
  `include "model_params_dual.svh"
  defparam ma.NOISE_UV = NOISE_UV;
  defparam mb.NOISE_UV = NOISE_UV;

  always #25 clk = ~clk;

  initial begin
    fd = $fopen("yield_dual.txt", "w");
    if (fd == 0) $fatal(1, "tb_yield_dual: cannot write yield_dual.txt");
    #60 rst_n = 1'b1;
    for (i = 0; i < N_DRAWS; i = i + 1) begin
      pd_req = 1'b1;
      repeat (4) @(negedge clk);
      ma.v_os_mv = ma.OFFSET_SIGMA_MV * $dist_normal(seed, 0, 1000000) / 1.0e6;
      mb.v_os_mv = mb.OFFSET_SIGMA_MV * $dist_normal(seed, 0, 1000000) / 1.0e6;
      pd_req = 1'b0;
      cycles = 0;
      while (!ready && cycles < 200) begin
        @(negedge clk);
        cycles = cycles + 1;
      end
      if (!ready) $fatal(1, "tb_yield_dual: wake-up %0d never ready", i);
      t_a = trim_a[6] ? trim_a[5:0] : -trim_a[5:0];
      t_b = trim_b[6] ? trim_b[5:0] : -trim_b[5:0];
      $fdisplay(fd, "%0d %0.6f %0d %0.6f %0.6f %0d %0.6f", i, ma.v_os_mv, t_a,
                ma.threshold_mv(trim_a, 1'b0), mb.v_os_mv, t_b, mb.threshold_mv(trim_b, 1'b0));
    end
    $fclose(fd);
    $display("wake_ups = %0d", N_DRAWS);
    $finish;
  end
endmodule
