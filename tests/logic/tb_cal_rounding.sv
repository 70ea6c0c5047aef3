// Self-checking Icarus bench of gustwake_cal's search against an ideal comparator.
// The comparator's threshold, in trim LSBs, is th(t) = th0 + t - 0.5*cal (the half unit lowers it
// by half an LSB during calibration); with the inputs shorted it decides dec = (th < 0) on each
// rising edge. For each untrimmed threshold th0 the bench wakes the logic, waits for ready and
// checks: the found code is the nearest one (|th0 + t| <= 0.5 LSB, or the end code beyond the
// range), cal fell exactly one falling edge before ready rose, and the wake-up took at most 69
// cycles. Cases: both signs, k + 0.1 and k + 0.9 LSB, R2-1's +10.4 LSB case, and beyond both
// ends. Prints "failures = N" and exits non-zero on any failure.
`timescale 1ns/1ps
module tb_cal_rounding;
  logic clk = 0, rst_n = 0, pd_req = 1, dec = 0;
  logic pd, cal, ready;
  logic [6:0] trim;
  real th0, th;
  integer t, failures = 0, cycles, cal_fall_edge, edge_no;

  gustwake_cal dut (.clk(clk), .rst_n(rst_n), .pd_req(pd_req), .dec(dec), .trim_ovr(1'b0),
                    .trim_ext(7'd0), .pd(pd), .cal(cal), .trim(trim), .ready(ready));

  always #25 clk = ~clk;  // 20 MHz

  function integer signed_t(input [6:0] code);
    signed_t = code[6] ? code[5:0] : -code[5:0];
  endfunction

  // Ideal comparator: decides on the rising edge, from the code and cal then driven.
  always @(posedge clk) begin
    th  = th0 + signed_t(trim) - (cal ? 0.5 : 0.0);
    dec <= (th < 0.0);
  end

  always @(negedge clk) edge_no = edge_no + 1;

  task automatic run_case(input real offset);
    real resid, expect_abs;
    integer tf, t_near;
    begin
      th0 = offset;
      pd_req = 1;
      repeat (4) @(posedge clk);
      pd_req = 0;
      edge_no = 0; cycles = 0; cal_fall_edge = -1;
      while (!ready && cycles < 200) begin
        @(negedge clk); #1;
        cycles = cycles + 1;
        if (cal_fall_edge < 0 && !cal && !pd && cycles > 3) cal_fall_edge = edge_no;
      end
      tf = signed_t(trim);
      resid = th0 + tf;
      // nearest code within the range
      t_near = -$rtoi(th0 + (th0 >= 0 ? 0.5 : -0.5));
      if (t_near > 63) t_near = 63;
      if (t_near < -63) t_near = -63;
      if (!ready) begin
        failures = failures + 1; $display("FAIL th0=%0.2f: no ready after 200 cycles", th0);
      end else if (tf != t_near) begin
        failures = failures + 1;
        $display("FAIL th0=%0.2f: code %0d, nearest %0d, residual %0.2f LSB", th0, tf, t_near, resid);
      end else if (edge_no != cal_fall_edge + 1) begin
        failures = failures + 1;
        $display("FAIL th0=%0.2f: ready at edge %0d, cal fell at edge %0d", th0, edge_no, cal_fall_edge);
      end else if (cycles > 69) begin
        failures = failures + 1; $display("FAIL th0=%0.2f: wake-up took %0d cycles", th0, cycles);
      end
    end
  endtask

  real cases [0:17];
  integer i, k;
  initial begin
    cases[0] = 10.4;  cases[1] = -10.4; cases[2] = 0.1;   cases[3] = -0.1;
    cases[4] = 0.4;   cases[5] = -0.4;  cases[6] = 0.6;   cases[7] = -0.6;
    cases[8] = 5.9;   cases[9] = -5.9;  cases[10] = 31.1; cases[11] = -31.9;
    cases[12] = 62.9; cases[13] = -62.9; cases[14] = 63.3; cases[15] = -63.3;
    cases[16] = 80.0; cases[17] = -80.0;
    edge_no = 0;
    #60 rst_n = 1;
    for (i = 0; i < 18; i = i + 1) run_case(cases[i]);
    // k + 0.1 and k + 0.9 LSB over the whole range, both signs
    for (k = -63; k <= 62; k = k + 1) begin
      run_case(k + 0.1);
      run_case(k + 0.9);
    end
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "rounding bench failed");
    $finish;
  end
endmodule
