// tb_dual: bench of the two-channel logic gustwake_cal_dual around two real-number models
// (channels a and b, noiseless, each its own offset and input), instantiated by tb_logic, which
// adds its failures to its own. Beside it, two copies of gustwake_cal, each with a model of the
// same offset and input as one channel and that channel's hyst and trim_ext: the references.
// Prints one line "FAIL dual ..." per failed check. Cases:
//   a  offset pairs at hyst_a = hyst_b = 0, across the range, near zero and beyond both ends:
//      both channels' codes against their models' nearest, in the one wake-up
//   b  every pair (hyst_a, hyst_b): one channel's decision flips every cycle while the other's
//      holds, then the other way: each channel's code follows its own decision and its own h
//   c  override with hysteresis on both channels, trim_ext changed in run
//   d  pd_req pulses in a magnitude step and in run, then a wake-up
//   e  hyst changed after the end of settle on one channel: no effect on either
// Monitor on every falling edge of every case: outputs known; pd, cal and ready equal to each
// reference's, trim_a to reference a's and trim_b to reference b's (the same code and timing as
// gustwake_cal on the same offset, hyst and trim_ext). Reported once a case.

`timescale 1ns / 1ps

module tb_dual (
    output integer failures,
    output bit     done
);

  `include "tb_modes.svh"

  localparam real T       = 50.0;   // 20 MHz
  localparam int  LIMIT   = 160;    // falling edges a case waits for a mode or for ready
  localparam real FLIP_MV = 30.0;   // beyond every threshold
  localparam int  N_FLIP  = 10;

  logic       clk      = 1'b0;
  logic       rst_n    = 1'b0;
  logic       pd_req   = 1'b1;
  logic       trim_ovr = 1'b0;
  logic [6:0] ext_a    = 7'd0, ext_b = 7'd0;
  logic [1:0] hyst_a   = 2'd0, hyst_b = 2'd0;
  real        vin_a    = 0.0,  vin_b = 0.0;   // volts

  // the two-channel logic and its models
  wire       pd, cal, ready, outp_a, outn_a, outp_b, outn_b;
  wire [6:0] trim_a, trim_b;

  gustwake_cal_dual dut (.clk(clk), .rst_n(rst_n), .pd_req(pd_req), .dec_a(outp_a),
                         .dec_b(outp_b), .trim_ovr(trim_ovr), .trim_ext_a(ext_a),
                         .trim_ext_b(ext_b), .hyst_a(hyst_a), .hyst_b(hyst_b), .pd(pd),
                         .cal(cal), .trim_a(trim_a), .trim_b(trim_b), .ready(ready));
  gustwake_model #(.NOISE_UV(0.0)) ma (.vin(vin_a), .clk(clk), .pd(pd), .cal(cal), .trim(trim_a),
                                       .outp(outp_a), .outn(outn_a));
  gustwake_model #(.NOISE_UV(0.0)) mb (.vin(vin_b), .clk(clk), .pd(pd), .cal(cal), .trim(trim_b),
                                       .outp(outp_b), .outn(outn_b));

  // references: gustwake_cal a channel
  wire       pd_ra, cal_ra, ready_ra, outp_ra, outn_ra, pd_rb, cal_rb, ready_rb, outp_rb, outn_rb;
  wire [6:0] trim_ra, trim_rb;

  gustwake_cal ra (.clk(clk), .rst_n(rst_n), .pd_req(pd_req), .dec(outp_ra), .trim_ovr(trim_ovr),
                   .trim_ext(ext_a), .hyst(hyst_a), .pd(pd_ra), .cal(cal_ra), .trim(trim_ra),
                   .ready(ready_ra));
  gustwake_model #(.NOISE_UV(0.0)) mra (.vin(vin_a), .clk(clk), .pd(pd_ra), .cal(cal_ra),
                                        .trim(trim_ra), .outp(outp_ra), .outn(outn_ra));
  gustwake_cal rb (.clk(clk), .rst_n(rst_n), .pd_req(pd_req), .dec(outp_rb), .trim_ovr(trim_ovr),
                   .trim_ext(ext_b), .hyst(hyst_b), .pd(pd_rb), .cal(cal_rb), .trim(trim_rb),
                   .ready(ready_rb));
  gustwake_model #(.NOISE_UV(0.0)) mrb (.vin(vin_b), .clk(clk), .pd(pd_rb), .cal(cal_rb),
                                        .trim(trim_rb), .outp(outp_rb), .outn(outn_rb));

  always #(T / 2) clk = ~clk;

  // ---- Failures ------------------------------------------------------------------------------
  string scen = "start";
  bit    flagged [2];

  initial failures = 0;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL dual %s: %s (at %0.3f ns)", scen, what, $realtime);
  endtask

  task automatic flag(input int k, input string what);
    if (!flagged[k]) begin
      flagged[k] = 1'b1;
      fail(what);
    end
  endtask

  task automatic begin_case(input string name);
    scen = name;
    flagged[0] = 1'b0;
    flagged[1] = 1'b0;
  endtask

  // ---- Monitor -------------------------------------------------------------------------------
  bit     mon_on = 1'b0;
  integer n_edges = 0;
  always @(negedge clk) begin
    #1;
    if (mon_on) begin
      n_edges = n_edges + 1;
      if ((^{pd, cal, trim_a, trim_b, ready}) === 1'bx)
        flag(0, $sformatf("unknown output: pd %b, cal %b, trim_a %b, trim_b %b, ready %b", pd,
                          cal, trim_a, trim_b, ready));
      if ({pd, cal, ready} !== {pd_ra, cal_ra, ready_ra} || {pd, cal, ready} !==
          {pd_rb, cal_rb, ready_rb} || trim_a !== trim_ra || trim_b !== trim_rb)
        flag(1, $sformatf({"pd %b cal %b ready %b trim_a %b trim_b %b; references: pd %b %b,",
                           " cal %b %b, ready %b %b, trim %b %b"}, pd, cal, ready, trim_a,
                          trim_b, pd_ra, pd_rb, cal_ra, cal_rb, ready_ra, ready_rb, trim_ra,
                          trim_rb));
    end
  end

  // ---- Steps ---------------------------------------------------------------------------------
  // nearest code of a channel's model at cal = 0
  function automatic int nearest_t(input bit ch);
    real best, a;
    int  tb;
    best = 1.0e30;
    tb   = 0;
    for (int t = -63; t <= 63; t++) begin
      a = ch ? mb.threshold_mv(code_of(t), 1'b0) : ma.threshold_mv(code_of(t), 1'b0);
      if (a < 0.0) a = -a;
      if (a < best) begin
        best = a;
        tb   = t;
      end
    end
    return tb;
  endfunction

  // offsets in LSB of the sign that corrects them, as tb_logic's; each reference the same
  task automatic set_offsets(input real la, input real lb);
    real lsb;
    lsb = (la >= 0.0) ? -ma.shift_mv(7'b0000001) : ma.shift_mv(7'b1000001);
    ma.v_os_mv  = la * lsb;
    mra.v_os_mv = la * lsb;
    lsb = (lb >= 0.0) ? -mb.shift_mv(7'b0000001) : mb.shift_mv(7'b1000001);
    mb.v_os_mv  = lb * lsb;
    mrb.v_os_mv = lb * lsb;
  endtask

  task automatic to_power_down();
    @(posedge clk);
    #5 pd_req = 1'b1;
    repeat (4) @(negedge clk);
    #2;
    if (pd !== 1'b1) fail("not in power-down four cycles after pd_req rose");
  endtask

  task automatic release_pd();
    @(posedge clk);
    #5 pd_req = 1'b0;
  endtask

  // found codes, recorded on the falling edge that ends the search (cal falls)
  logic [6:0] found_a = 7'd0, found_b = 7'd0;
  logic       cal_q = 1'b0;
  always @(negedge clk) begin
    #1;
    if (cal_q && cal === 1'b0 && pd === 1'b0) begin
      found_a = trim_a;
      found_b = trim_b;
    end
    cal_q = (cal === 1'b1);
  end

  task automatic wait_ready(output bit ok);
    int n;
    n = 0;
    @(negedge clk);
    #2;
    while (ready !== 1'b1 && n < LIMIT) begin
      @(negedge clk);
      #2;
      n = n + 1;
    end
    ok = (ready === 1'b1);
    if (!ok) fail($sformatf("no ready within %0d falling edges", LIMIT));
  endtask

  // both channels calibrated in this wake-up, each to its nearest code
  task automatic check_found();
    if (t_of(found_a) != nearest_t(1'b0))
      fail($sformatf("channel a: code %0d, nearest %0d", t_of(found_a), nearest_t(1'b0)));
    if (t_of(found_b) != nearest_t(1'b1))
      fail($sformatf("channel b: code %0d, nearest %0d", t_of(found_b), nearest_t(1'b1)));
  endtask

  // fa, fb: flip that channel's decision every cycle, else hold it at 1; each channel's code
  // must follow its own decision and h
  integer n_flips = 0;
  task automatic flips(input bit fa, input bit fb, input int ha, input int hb,
                       input logic [6:0] ca, input logic [6:0] cb);
    logic da, db;
    @(negedge clk);
    #2;
    for (int i = 0; i < N_FLIP; i++) begin
      da    = fa ? i[0] : 1'b1;
      db    = fb ? i[0] : 1'b1;
      vin_a = (da ? FLIP_MV : -FLIP_MV) * 1.0e-3;
      vin_b = (db ? FLIP_MV : -FLIP_MV) * 1.0e-3;
      @(negedge clk);
      #2;
      n_flips = n_flips + 1;
      if (outp_a !== da || outp_b !== db)
        fail($sformatf("flip %0d: OUTP_A %b, OUTP_B %b, the inputs called for %b, %b", i, outp_a,
                       outp_b, da, db));
      if (trim_a !== hyst_code(ca, ha, da))
        fail($sformatf("flip %0d: trim_a %b after dec_a %b, want %b (t_run %0d, h %0d)", i,
                       trim_a, da, hyst_code(ca, ha, da), t_of(ca), ha));
      if (trim_b !== hyst_code(cb, hb, db))
        fail($sformatf("flip %0d: trim_b %b after dec_b %b, want %b (t_run %0d, h %0d)", i,
                       trim_b, db, hyst_code(cb, hb, db), t_of(cb), hb));
    end
  endtask

  // ---- a: offset pairs -----------------------------------------------------------------------
  integer n_a = 0;
  task automatic case_a(input real la, input real lb);
    bit ok;
    begin_case($sformatf("a, offsets %0.2f and %0.2f LSB", la, lb));
    n_a = n_a + 1;
    to_power_down();
    set_offsets(la, lb);
    release_pd();
    wait_ready(ok);
    if (ok) check_found();
  endtask

  // ---- b: hysteresis of each channel its own -------------------------------------------------
  integer n_b = 0;
  task automatic case_b(input logic [1:0] ha, input logic [1:0] hb);
    bit ok;
    begin_case($sformatf("b, hyst_a %0d, hyst_b %0d", ha, hb));
    n_b = n_b + 1;
    to_power_down();
    hyst_a = ha;
    hyst_b = hb;
    set_offsets(-10.4 + 7.3 * ha, 23.9 - 11.1 * hb);
    release_pd();
    wait_ready(ok);
    if (ok) begin
      check_found();
      flips(1'b1, 1'b0, h_of(ha), h_of(hb), found_a, found_b);
      flips(1'b0, 1'b1, h_of(ha), h_of(hb), found_a, found_b);
      flips(1'b1, 1'b1, h_of(ha), h_of(hb), found_a, found_b);
    end
  endtask

  // ---- c: override ---------------------------------------------------------------------------
  task automatic case_c();
    bit ok;
    begin_case("c, override to 61 and -20, hyst_a 3, hyst_b 1, trim_ext changed in run");
    to_power_down();
    hyst_a   = 2'd3;
    hyst_b   = 2'd1;
    trim_ovr = 1'b1;
    ext_a    = code_of(61);
    ext_b    = code_of(-20);
    set_offsets(5.5, -5.5);
    release_pd();
    wait_ready(ok);
    if (ok) begin
      flips(1'b1, 1'b0, 4, 1, ext_a, ext_b);
      @(posedge clk);
      #5 ext_a = code_of(-62);
      ext_b = 7'b1000000;
      @(negedge clk);
      flips(1'b0, 1'b1, 4, 1, ext_a, ext_b);
    end
    trim_ovr = 1'b0;
    hyst_a   = 2'd0;
    hyst_b   = 2'd0;
  endtask

  // ---- d: pd_req pulses ----------------------------------------------------------------------
  // at: 0 the third magnitude step, 1 run; a one-cycle pulse 30 ns after a falling edge
  task automatic case_d(input int at);
    bit ok;
    int n;
    begin_case($sformatf("d, pd_req pulse in %s", at == 0 ? "magnitude step 2" : "run"));
    to_power_down();
    hyst_a = 2'd2;
    hyst_b = 2'd3;
    set_offsets(-47.1, 31.1);
    release_pd();
    n = 0;
    while (!(at == 0 ? (dut.u_seq.state == S_MAG && dut.u_seq.bit_sel == 6'b001000)
                     : (ready === 1'b1)) && n < LIMIT) begin
      @(negedge clk);
      #2;
      n = n + 1;
    end
    #28 pd_req = 1'b1;
    #(T) pd_req = 1'b0;
    repeat (4) @(negedge clk);
    wait_ready(ok);
    if (ok) begin
      check_found();
      flips(1'b1, 1'b1, 2, 4, found_a, found_b);
    end
    hyst_a = 2'd0;
    hyst_b = 2'd0;
  endtask

  // ---- e: hyst changed after the end of settle -----------------------------------------------
  task automatic case_e();
    bit ok;
    int n;
    begin_case("e, hyst_a 1 and hyst_b 2 at the release, 3 and 0 from the sign step on");
    to_power_down();
    hyst_a = 2'd1;
    hyst_b = 2'd2;
    set_offsets(12.6, -0.7);
    release_pd();
    n = 0;
    while (dut.u_seq.state != S_SIGN && n < LIMIT) begin
      @(negedge clk);
      #2;
      n = n + 1;
    end
    #16 hyst_a = 2'd3;
    hyst_b = 2'd0;
    wait_ready(ok);
    if (ok) begin
      check_found();
      flips(1'b1, 1'b1, 1, 2, found_a, found_b);
    end
    hyst_a = 2'd0;
    hyst_b = 2'd0;
  endtask

  // ---- Sequence ------------------------------------------------------------------------------
  initial begin
    done = 1'b0;
    #(2.0 * T + 10.0) rst_n = 1'b1;
    repeat (4) @(negedge clk);
    #2;
    mon_on = 1'b1;
    for (int k = -63; k <= 62; k += 5) begin
      case_a(k + 0.1, -k - 0.9);
      case_a(k + 0.9, 0.5 * k + 0.1);
    end
    case_a(63.6, -63.6);  case_a(-80.0, 80.0);  case_a(0.3, -0.3);  case_a(-0.7, 0.6);
    case_a(10.4, -10.4);  case_a(-10.4, 10.4);  case_a(1.0, 1.0);   case_a(-23.9, -23.9);
    for (int ha = 0; ha < 4; ha++)
      for (int hb = 0; hb < 4; hb++) case_b(ha, hb);
    case_c();
    case_d(0);
    case_d(1);
    case_e();
    $display({"dual cases: a %0d, b %0d, c 1, d 2, e 1; falling edges against the references",
              " %0d; flips %0d"}, n_a, n_b, n_edges, n_flips);
    done = 1'b1;
  end

endmodule
