// Known-answer bench of the crosstalk controller (benches/cosim/crosstalk_ctrl.v) for
// tests/test_crosstalk.py, not a circuit: ideal comparators on the controller's own outputs.
// B decides 1 when vd_b (uV) is above TH, moved by RISE when A's input steps 0 to +20 mV at that
// edge and by FALL when it steps +20 mV to 0. A decides on its input, but wrong at edge BAD_A
// (0: never). Prints each search's result (0 coarse, 1 warm-up, 2 held, 3 rise, 4 fall, 5 held
// again) and the count of A's errors at the end.
module crosstalk_ctrl_tb;
  parameter integer TH    = 15537;
  parameter integer RISE  = 3;
  parameter integer FALL  = -5;
  parameter integer SLOW  = 0;
  parameter integer BAD_A = 0;

  reg         clk = 1'b0, dec_a = 1'b1, dec_b = 1'b0, a_last = 1'b1;
  wire [17:0] out1;
  wire [16:0] out2;
  integer     edge_n = 0, th;
  reg  [5:0]  done_last = 6'd0;

  crosstalk_ctrl dut (.in({clk, dec_a, dec_b, SLOW[0]}), .out1(out1), .out2(out2));

  wire               a20  = out1[0];
  wire        [5:0]  done = out1[17:12];
  wire signed [16:0] vd_b = out2;

  always #25 clk = ~clk;

  always @(posedge clk) begin
    edge_n = edge_n + 1;
    th = TH + ((a20 && !a_last) ? RISE : (!a20 && a_last) ? FALL : 0);
    dec_b  <= (vd_b > th);
    dec_a  <= (edge_n == BAD_A) ? !a20 : a20;
    a_last <= a20;
  end

  // each search's result: vd_b just after its done bit rises
  always @(negedge clk) begin
    #1;
    if (done != done_last)
      $display("result %0d = %0d", 5 - $clog2(done ^ done_last), vd_b);
    done_last = done;
    if (done == 6'b111111) begin
      $display("aerr = %0d", out1[11:8]);
      $finish;
    end
  end

  initial #20000 begin
    $display("timeout");
    $finish;
  end
endmodule
