// tb_reset: reset test of the calibration logic, both tops (gustwake_cal and gustwake_cal_dual).
// rst_n is asserted from power-up (every signal unknown) and from every mode, at several phases
// of clk, with clk running and with clk stopped high or low; each output bit (pd, cal, trim[6:0],
// ready; of the dual pd, cal, trim_a[6:0], trim_b[6:0], ready) is checked for x or z 1 ps after
// the assertion and every 5 ns from then on: while reset is held, after its release, and through
// the next wake-up to ready. Each output bit seen unknown at a check counts one; prints
// "unknown_outputs = N". A case that cannot be driven into its mode, or whose wake-up after the
// release never reaches ready, ends the bench with no figure: the test did not run.
//   power-up  six copies of each top, each from time 0 with its own clock and reset timing; hyst
//             (hyst_a, hyst_b) unknown with the other inputs, then each value over the copies
//   modes     one copy of each top beside the real-number model (NOISE_UV = 0; the dual beside
//             two), on the same clock and inputs, driven into each mode of the mode table and of
//             the override path, then reset: 8 phases with clk running, 2 times each with clk
//             stopped high and low (released there, before clk restarts). hyst of every value
//             over the cases, unknown from the assertion through the release and four falling
//             edges after it, known again before the end of settle, which samples it

`timescale 1ns / 1ps

module tb_reset;

  `include "tb_modes.svh"

  localparam real T      = 50.0;   // 20 MHz
  localparam int  SETTLE = 16;     // the logic's default
  localparam int  LIMIT  = 160;    // falling edges a case waits for a mode or for ready
  localparam int  NP     = 6;      // power-up copies
  localparam real STOP_T = 200000 * T;   // watchdog: 200000 cycles, about eight times the bench

  // ---- Count -------------------------------------------------------------------------------
  integer unknown_outputs = 0;
  integer n_checks = 0;
  integer n_lines = 0;
  string  scen = "power-up";

  // the nb low bits of v: gustwake_cal {pd, cal, trim, ready} (10),
  // gustwake_cal_dual {pd, cal, trim_a, trim_b, ready} (17)
  task automatic count(input string who, input logic [16:0] v, input int nb);
    int n;
    n = 0;
    for (int i = 0; i < nb; i++)
      if (v[i] !== 1'b0 && v[i] !== 1'b1) n = n + 1;
    n_checks = n_checks + 1;
    if (n != 0) begin
      unknown_outputs = unknown_outputs + n;
      n_lines = n_lines + 1;
      if (n_lines <= 100 && nb == 10)
        $display("FAIL %s: %0d unknown output bits at %0.3f ns: %b", who, n, $realtime, v[9:0]);
      else if (n_lines <= 100)
        $display("FAIL %s: %0d unknown output bits at %0.3f ns: %b", who, n, $realtime, v);
      else if (n_lines == 101)
        $display("FAIL further checks with unknown outputs are counted, not printed");
    end
  endtask

  task automatic abort(input string why);
    $display("ERROR %s: %s; the reset test did not run through, so it gives no figure", scen, why);
    $finish;
  endtask

  // ---- Power-up copies ---------------------------------------------------------------------
  // p  clk before its start  clk starts  inputs defined  rst_n before  asserted  released
  // 0  x                     300         200             x             10        537.5
  // 1  x                     0           400             x             61.3      650 (a fall)
  // 2  x                     0           5               x             100 (a fall)  437.5
  // 3  1                     500         300             x             20        710
  // 4  x                     0           0.5             1 (unreset)   212.5     480
  // 5  0                     400         0.5             x             0.001     300 (clk stopped)
  // pd_req falls 10 cycles after the release; dec stays 0 (a search to t = -63). Each copy holds
  // gustwake_cal and gustwake_cal_dual on the same inputs; hyst (and hyst_a) = p mod 4, hyst_b =
  // (p + 2) mod 4, from the time the inputs are defined.
  bit pu_done [NP];

  for (genvar p = 0; p < NP; p++) begin : pu
    logic       clk, rst_n, pd_req, dec, trim_ovr;
    logic [6:0] trim_ext;
    logic [1:0] hyst, hyst_b;
    wire        pd, cal, ready, pd_d, cal_d, ready_d;
    wire  [6:0] trim, trim_a, trim_b;

    gustwake_cal dut (.clk(clk), .rst_n(rst_n), .pd_req(pd_req), .dec(dec), .trim_ovr(trim_ovr),
                      .trim_ext(trim_ext), .hyst(hyst), .pd(pd), .cal(cal), .trim(trim),
                      .ready(ready));
    gustwake_cal_dual dut_d (.clk(clk), .rst_n(rst_n), .pd_req(pd_req), .dec_a(dec), .dec_b(dec),
                             .trim_ovr(trim_ovr), .trim_ext_a(trim_ext), .trim_ext_b(trim_ext),
                             .hyst_a(hyst), .hyst_b(hyst_b), .pd(pd_d), .cal(cal_d),
                             .trim_a(trim_a), .trim_b(trim_b), .ready(ready_d));

    real  t_clk, t_in, t_as, t_rel;
    logic clk_before, rst_before;

    initial begin
      case (p)
        0: begin
          clk_before = 1'bx; t_clk = 300; t_in = 200; rst_before = 1'bx; t_as = 10; t_rel = 537.5;
        end
        1: begin
          clk_before = 1'bx; t_clk = 0;   t_in = 400; rst_before = 1'bx; t_as = 61.3;  t_rel = 650;
        end
        2: begin
          clk_before = 1'bx; t_clk = 0;   t_in = 5;   rst_before = 1'bx; t_as = 100; t_rel = 437.5;
        end
        3: begin
          clk_before = 1'b1; t_clk = 500; t_in = 300; rst_before = 1'bx; t_as = 20;    t_rel = 710;
        end
        4: begin
          clk_before = 1'bx; t_clk = 0;   t_in = 0.5; rst_before = 1'b1; t_as = 212.5; t_rel = 480;
        end
        default: begin
          clk_before = 1'b0; t_clk = 400; t_in = 0.5; rst_before = 1'bx; t_as = 0.001; t_rel = 300;
        end
      endcase
      fork
        // clock: clk_before, then 0 at t_clk and a toggle every half period
        begin
          if (t_clk > 0.0) begin
            clk = clk_before;
            #(t_clk);
          end
          clk = 1'b0;
          forever #(T / 2) clk = ~clk;
        end
        begin
          rst_n = rst_before;
          #(t_as) rst_n = 1'b0;
          #(t_rel - t_as) rst_n = 1'b1;
          #(10 * T) pd_req = 1'b0;
        end
        begin
          #(t_in);
          pd_req   = 1'b1;
          trim_ovr = 1'b0;
          trim_ext = 7'd0;
          dec      = 1'b0;
          hyst     = 2'(p % 4);
          hyst_b   = 2'((p + 2) % 4);
        end
        // checks: 1 ps after the assertion, then every 5 ns up to 100 cycles after the release
        begin
          #(t_as + 0.001);
          while ($realtime < t_rel + 100 * T) begin
            count($sformatf("power-up %0d", p), {7'd0, pd, cal, trim, ready}, 10);
            count($sformatf("power-up %0d, two-channel", p), {pd_d, cal_d, trim_a, trim_b,
                  ready_d}, 17);
            #5;
          end
          if (ready !== 1'b1 || ready_d !== 1'b1) begin
            scen = $sformatf("power-up %0d", p);
            abort("no ready 90 cycles after pd_req fell");
          end
          pu_done[p] = 1'b1;
        end
      join_none
    end
  end

  // ---- Copy beside the model, reset from each mode -----------------------------------------
  logic       clk;
  bit         clk_on = 1'b1;
  logic       rst_n, pd_req, trim_ovr;
  logic [6:0] trim_ext;
  logic [1:0] hyst, hyst_b;
  real        vin = 0.0;
  wire        pd, cal, ready, outp, outn;
  wire  [6:0] trim;

  gustwake_cal dut (.clk(clk), .rst_n(rst_n), .pd_req(pd_req), .dec(outp), .trim_ovr(trim_ovr),
                    .trim_ext(trim_ext), .hyst(hyst), .pd(pd), .cal(cal), .trim(trim),
                    .ready(ready));

  gustwake_model #(.NOISE_UV(0.0)) dut_m (.vin(vin), .clk(clk), .pd(pd), .cal(cal), .trim(trim),
                                          .outp(outp), .outn(outn));

  // the two-channel logic on the same inputs; channel a's model takes dut_m's offset, b's its
  // negative
  wire       pd_d, cal_d, ready_d, outp_a, outn_a, outp_b, outn_b;
  wire [6:0] trim_a, trim_b;

  gustwake_cal_dual dut_d (.clk(clk), .rst_n(rst_n), .pd_req(pd_req), .dec_a(outp_a),
                           .dec_b(outp_b), .trim_ovr(trim_ovr), .trim_ext_a(trim_ext),
                           .trim_ext_b(trim_ext), .hyst_a(hyst), .hyst_b(hyst_b), .pd(pd_d),
                           .cal(cal_d), .trim_a(trim_a), .trim_b(trim_b), .ready(ready_d));
  gustwake_model #(.NOISE_UV(0.0)) dut_ma (.vin(vin), .clk(clk), .pd(pd_d), .cal(cal_d),
                                           .trim(trim_a), .outp(outp_a), .outn(outn_a));
  gustwake_model #(.NOISE_UV(0.0)) dut_mb (.vin(vin), .clk(clk), .pd(pd_d), .cal(cal_d),
                                           .trim(trim_b), .outp(outp_b), .outn(outn_b));

  // both tops
  task automatic count_both(input string who);
    count(who, {7'd0, pd, cal, trim, ready}, 10);
    count({who, ", two-channel"}, {pd_d, cal_d, trim_a, trim_b, ready_d}, 17);
  endtask

  // Falling edges at multiples of T. While clk_on = 0 the clock holds its level; it restarts on
  // the same grid.
  initial begin
    clk = 1'b0;
    forever begin
      #(T / 2);
      if (clk_on) clk = ~clk;
    end
  end

  // checks every 5 ns, 0.7 ns off the clock's grid, from the first assertion on
  bit chk_on = 1'b0;
  initial begin
    #0.7;
    forever begin
      if (chk_on) count_both(scen);
      #5;
    end
  end

  function automatic bit at_target(input int mode);
    case (mode)
      M_PD_HELD: return dut.u_seq.state == S_PD && pd_req === 1'b1;
      M_PD_REL:  return dut.u_seq.state == S_PD && pd_req === 1'b0;
      M_SETTLE:  return dut.u_seq.state == S_SETTLE;
      M_SIGN:    return dut.u_seq.state == S_SIGN;
      M_FIRST:   return dut.u_seq.state == S_FIRST;
      M_RUN:     return dut.u_seq.state == S_RUN;
      default:   return dut.u_seq.state == S_MAG
                        && dut.u_seq.bit_sel == (6'b100000 >> (mode - M_MAG));
    endcase
  endfunction

  function automatic string clock_name(input int ck);
    case (ck)
      0:       return "clk running";
      1:       return "clk stopped high";
      default: return "clk stopped low";
    endcase
  endfunction

  // assertion and release phases with clk running, ns after a falling edge: on the rising edge
  // (25) and the next falling edge (50), a picosecond either side, and between
  function automatic real phase(input int i);
    case (i % 8)
      0: return 5.0;    1: return 24.999; 2: return 25.0;   3: return 25.001;
      4: return 37.5;   5: return 49.999; 6: return 50.0;   default: return 50.001;
    endcase
  endfunction

  task automatic wait_edges(input int n);
    repeat (n) @(negedge clk);
    #2;
  endtask

  integer n_cases = 0;

  // ck: 0 running, 1 stopped high, 2 stopped low; ph: phase index (running) or 0/1 for an
  // assertion 10 or 200 ns after the clock stopped
  task automatic case_mode(input int mode, input int ck, input int ph, input bit ovr);
    int n;
    scen = $sformatf("reset in %s%s, %s, phase %0d", mode_name(mode), ovr_tag(ovr),
                     clock_name(ck), ph);
    n_cases = n_cases + 1;
    @(posedge clk);
    #5 pd_req = 1'b1;
    wait_edges(4);
    trim_ovr = ovr;
    trim_ext = code_of(-(n_cases % 50));
    hyst     = 2'(n_cases % 4);
    hyst_b   = 2'((n_cases + 1) % 4);
    dut_m.v_os_mv  = (n_cases % 2 ? 1.0 : -1.0) * 0.26 * (n_cases % 70) + 0.03;  // spread, mV
    dut_ma.v_os_mv = dut_m.v_os_mv;
    dut_mb.v_os_mv = -dut_m.v_os_mv;
    if (mode != M_PD_HELD) begin
      @(posedge clk);
      #5 pd_req = 1'b0;
      wait_edges(1);
    end
    n = 0;
    while (!at_target(mode) && n < LIMIT) begin
      wait_edges(1);
      n = n + 1;
    end
    if (!at_target(mode)) abort("mode never reached");
    // now 2 ns after a falling edge
    // hyst unknown from the assertion to four falling edges after the release
    if (ck == 0) begin
      #(phase(ph) - 2.0) rst_n = 1'b0;
      {hyst, hyst_b} = 4'bx;
      #0.001 count_both({scen, ", at the assertion"});
      wait_edges(3);
      #(phase(ph + 3) - 2.0) rst_n = 1'b1;
      #0.001 count_both({scen, ", at the release"});
    end else begin
      if (ck == 1) @(posedge clk);
      #1 clk_on = 1'b0;
      #(ph == 0 ? 10.0 : 200.0) rst_n = 1'b0;
      {hyst, hyst_b} = 4'bx;
      #0.001 count_both({scen, ", at the assertion"});
      #300 rst_n = 1'b1;
      #0.001 count_both({scen, ", at the release"});
      #100 clk_on = 1'b1;
    end
    wait_edges(4);
    hyst   = 2'(n_cases % 4);
    hyst_b = 2'((n_cases + 1) % 4);
    if (pd_req) begin
      @(posedge clk);
      #5 pd_req = 1'b0;
    end
    n = 0;
    while (ready !== 1'b1 && n < LIMIT) begin
      wait_edges(1);
      n = n + 1;
    end
    if (ready !== 1'b1 || ready_d !== 1'b1) abort("no ready after the release");
    trim_ovr = 1'b0;
  endtask

  initial begin
    // power-up of this copy: inputs unknown, reset asserted with clk running
    #3 rst_n = 1'b0;
    chk_on = 1'b1;
    #0.001 count_both("power-up beside the model, at the assertion");
    #7;
    pd_req   = 1'b1;
    trim_ovr = 1'b0;
    trim_ext = 7'd0;
    hyst     = 2'd0;
    hyst_b   = 2'd0;
    #102.5 rst_n = 1'b1;
    wait_edges(4);
    for (int mode = 0; mode < N_MODES; mode++) begin
      for (int ph = 0; ph < 8; ph++) case_mode(mode, 0, ph, 1'b0);
      for (int ck = 1; ck < 3; ck++)
        for (int ph = 0; ph < 2; ph++) case_mode(mode, ck, ph, 1'b0);
    end
    for (int mode = M_SETTLE; mode <= M_RUN; mode++)
      if (mode != M_SIGN) begin
        for (int ph = 0; ph < 8; ph++) case_mode(mode, 0, ph, 1'b1);
        for (int ck = 1; ck < 3; ck++)
          for (int ph = 0; ph < 2; ph++) case_mode(mode, ck, ph, 1'b1);
      end
    for (int p = 0; p < NP; p++)
      if (!pu_done[p]) begin
        scen = $sformatf("power-up %0d", p);
        abort("its checks did not end");
      end
    $display("cases: %0d power-up, %0d from a mode, each on both tops; checks: %0d", NP + 1,
             n_cases, n_checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(STOP_T);
    scen = "watchdog";
    abort("the bench did not end within 200000 cycles");
  end

endmodule
