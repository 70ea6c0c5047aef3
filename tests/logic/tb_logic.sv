// tb_logic: self-checking bench of the calibration logic around the real-number model of the
// macro, noiseless (NOISE_UV = 0). Prints one line "FAIL ..." per failed check, then
// "failures = N". Cases:
//   a  offsets at k + 0.1 and k + 0.9 LSB (k = -63..62), beyond both ends, near t = -1, 0, +1:
//      the found code against the model's nearest of the 127 (review table DR-6, R2-1)
//   b  pd_req pulses of 0.5, 1 and 2 cycles at four phases, started at three points of every mode
//      and of the override path: power-down follows if and only if the synchroniser took the
//      pulse (outside power-down), and the macro ends calibrated (review table DR-8)
//   c  override: trim_ovr = 1 at the end of settle, before it, and too late (in the sign step)
//   d  the first read with ready = 1 is a decision on the bridge input (review table R2-2)
//   e  reset asserted in run and in the search: the reset row of the mode table at once, power-down
//      held through the release while pd_req is high, then a wake-up
//   f  every hyst setting after a search, offsets across the range and near both ends: a decision
//      that flips every cycle (the code alternates t_run - h, t_run + h), and the window the run
//      sees, from input ramps up and down through the model: the thresholds at the two codes,
//      2h LSB centred on t_run's where |t_run| <= 63 - h, (min(t_run + h, 63) -
//      max(t_run - h, -63)) LSB nearer the ends (review table, DR-22)
//   g  override with hysteresis: |t_run| from 63 - h to 63 of both signs for every h, and codes
//      inside (both encodings of 0), flips and window as f; trim_ext changed in run at hyst = 2,
//      h applied around it
//   h  hyst sampled only at the end of settle and held until the next power-down: changed in
//      power-down, in settle, in its last cycle, in the sign and a magnitude step, in first and in
//      run; the flips show the h each case must hold
//      b is run again at hyst = 3 from settle, first, run (also on the override path) and the
//      last magnitude step
//   dual  tb_dual.sv: gustwake_cal_dual around two models, its failures added to this bench's
// Monitors on every falling edge of every case: outputs known; mode register legal and agreeing
// with its row of the mode table (design description, Modes and their order); cal and ready never
// high with pd, ready never high with cal; ready one falling edge after cal falls; ready within
// 69 falling edges of pd_req falling; check d at each rise of ready; in first and run, the code
// driven against the bench's own reckoning of the hysteresis (hyst sampled at the end of settle,
// the decision before the edge, hyst_code). Between edges: no pd pulse shorter than a clock
// period, cal never rising with pd high. Each monitor reports once a case.

`timescale 1ns / 1ps

module tb_logic;

  `include "tb_modes.svh"

  localparam real T        = 50.0;    // 20 MHz
  localparam int  WAKE_MAX = 69;      // falling edges, pd_req falling to ready
  localparam int  SETTLE   = 16;      // the logic's default
  localparam int  VOTES    = 7;       // the logic's default
  localparam int  LIMIT    = 160;     // falling edges a case waits for a mode or for ready
  localparam real OVER_MV  = 5.0;     // first run input beyond the trimmed threshold
  localparam real STOP_T   = 400000 * T;  // watchdog: 400000 cycles, about four times the bench

  // monitors
  localparam int K_UNKNOWN = 0, K_MODE = 1, K_PDCAL = 2, K_READY = 3, K_GLITCH = 4, K_R22 = 5,
                 K_READ = 6, K_WAKE = 7, K_HYST = 8, N_K = 9;

  logic       clk      = 1'b0;
  logic       rst_n    = 1'b0;
  logic       pd_req   = 1'b1;
  logic       trim_ovr = 1'b0;
  logic [6:0] trim_ext = 7'd0;
  logic [1:0] hyst     = 2'd0;
  real        vin      = 0.0;     // V(INP) - V(INN), volts
  wire        pd, cal, ready, outp, outn;
  wire  [6:0] trim;

  gustwake_cal dut (.clk(clk), .rst_n(rst_n), .pd_req(pd_req), .dec(outp), .trim_ovr(trim_ovr),
                    .trim_ext(trim_ext), .hyst(hyst), .pd(pd), .cal(cal), .trim(trim),
                    .ready(ready));

  gustwake_model #(.NOISE_UV(0.0)) dut_m (.vin(vin), .clk(clk), .pd(pd), .cal(cal), .trim(trim),
                                          .outp(outp), .outn(outn));

  always #(T / 2) clk = ~clk;

  // ---- Failures ------------------------------------------------------------------------------
  integer failures = 0;
  string  scen = "start";
  bit     flagged [N_K];

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL %s: %s (at %0.3f ns)", scen, what, $realtime);
  endtask

  task automatic flag(input int k, input string what);
    if (!flagged[k]) begin
      flagged[k] = 1'b1;
      fail(what);
    end
  endtask

  task automatic begin_case(input string name);
    scen = name;
    for (int k = 0; k < N_K; k++) flagged[k] = 1'b0;
  endtask

  // ---- Codes ---------------------------------------------------------------------------------
  // The code of the 127 that minimises |threshold| at cal = 0, from the model's own weights.
  function automatic int nearest_t();
    real best, a;
    int  tb;
    best = 1.0e30;
    tb   = 0;
    for (int t = -63; t <= 63; t++) begin
      a = dut_m.threshold_mv(code_of(t), 1'b0);
      if (a < 0.0) a = -a;
      if (a < best) begin
        best = a;
        tb   = t;
      end
    end
    return tb;
  endfunction

  // Offset in LSB of the sign that corrects it: W_N0 (TS = 0) for a positive offset, W_P0 for a
  // negative one.
  task automatic set_offset(input real lsbs);
    real lsb;
    lsb = (lsbs >= 0.0) ? -dut_m.shift_mv(7'b0000001) : dut_m.shift_mv(7'b1000001);
    dut_m.v_os_mv = lsbs * lsb;
  endtask

  // ---- Monitors ------------------------------------------------------------------------------
  bit     mon_on      = 1'b0;
  integer ne          = 0;     // falling edges so far
  integer ne_rel      = 0;     // ne when pd_req last fell
  integer ne_cal_rise = -1;    // ne when cal last rose with pd low
  integer ne_cal_fall = -1;    // ne when cal last fell with pd low (-1: abandoned)
  integer cal_edges   = 0;     // falling edges cal was high, last time
  logic   last_vote   = 1'b0;  // OUTP when cal fell: the last decision with cal = 1
  bit     first_read  = 1'b0;  // the next rising edge is the first with ready = 1
  bit     searched    = 1'b0;  // the sign or a magnitude step was seen
  bit     went_pd     = 1'b0;  // power-down was seen
  integer n_reads [2] = '{0, 0};  // first reads checked, by last vote
  logic   pd_q = 1'b1, cal_q = 1'b0, ready_q = 1'b0;
  realtime t_pd = 0.0;

  always @(negedge pd_req) ne_rel = ne;

  function automatic string state_name(input logic [2:0] s);
    case (s)
      S_PD:     return "power-down";
      S_SETTLE: return "settle";
      S_SIGN:   return "sign step";
      S_MAG:    return "magnitude step";
      S_FIRST:  return "first";
      default:  return "run";
    endcase
  endfunction

  function automatic bit mode_agrees(input logic [2:0] s);
    case (s)
      S_PD:             return pd === 1'b1 && cal === 1'b0 && ready === 1'b0;
      S_SETTLE, S_SIGN: return pd === 1'b0 && cal === 1'b1 && ready === 1'b0 && trim === 7'd0;
      S_MAG:            return pd === 1'b0 && cal === 1'b1 && ready === 1'b0;
      S_FIRST:          return pd === 1'b0 && cal === 1'b0 && ready === 1'b0;
      default:          return pd === 1'b0 && cal === 1'b0 && ready === 1'b1;
    endcase
  endfunction

  task automatic check_edge();
    logic [2:0] s;
    s = dut.u_seq.state;
    if ((^{pd, cal, trim, ready}) === 1'bx)
      flag(K_UNKNOWN, $sformatf("unknown output: pd %b, cal %b, trim %b, ready %b",
                                pd, cal, trim, ready));
    if ((^s) === 1'bx || s > S_RUN)
      flag(K_MODE, $sformatf("illegal mode register %b", s));
    else if (!mode_agrees(s))
      flag(K_MODE, $sformatf("mode %s with pd %b, cal %b, trim %b, ready %b",
                             state_name(s), pd, cal, trim, ready));
    if (pd === 1'b1 && cal !== 1'b0) flag(K_PDCAL, "cal high with pd high");
    if (ready !== 1'b0 && (pd !== 1'b0 || cal !== 1'b0))
      flag(K_READY, $sformatf("ready %b with pd %b, cal %b", ready, pd, cal));
    if (s == S_SIGN || s == S_MAG) searched = 1'b1;
    if (s == S_PD) went_pd = 1'b1;
    if (!cal_q && cal === 1'b1 && pd === 1'b0) ne_cal_rise = ne;
    if (cal_q && cal === 1'b0) begin
      if (pd !== 1'b0) begin
        ne_cal_fall = -1;
      end else begin
        ne_cal_fall = ne;
        cal_edges   = ne - ne_cal_rise;
        last_vote   = outp;
        // The first run decision, on the next rising edge, must come out opposite to this vote.
        vin = (dut_m.threshold_mv(trim, 1'b0) + (outp ? -OVER_MV : OVER_MV)) * 1.0e-3;
      end
    end
    if (!ready_q && ready === 1'b1) begin
      if (ne_cal_fall < 0)
        flag(K_R22, "ready rose with no fall of cal in this wake-up");
      else if (ne != ne_cal_fall + 1)
        flag(K_R22, $sformatf("ready rose %0d falling edges after cal fell, not 1",
                              ne - ne_cal_fall));
      if (ne - ne_rel > WAKE_MAX)
        flag(K_WAKE, $sformatf("ready rose %0d falling edges after pd_req fell, over %0d",
                               ne - ne_rel, WAKE_MAX));
      first_read = (ne_cal_fall >= 0);
    end
  endtask

  // ---- Run code: the bench's own reckoning of the hysteresis ---------------------------------
  integer     h_ref     = 0;      // h sampled at the last end of settle
  bit         ovr_ref   = 1'b0;   // that wake-up took the override path
  logic [6:0] found_ref = 7'd0;   // code of the last completed search
  logic [6:0] run_ref   = 7'd0;   // t_run at the last run edge
  integer     n_run     = 0;      // run edges checked
  logic [2:0] s_pre;              // before each falling edge: mode, decision, hyst, trim_ext
  logic       d_pre;
  logic [1:0] hy_pre;
  logic [6:0] ext_pre;

  task automatic check_run();
    logic [2:0] s;
    logic [6:0] want;
    s = dut.u_seq.state;
    if (s_pre == S_SETTLE && (s == S_SIGN || s == S_FIRST)) begin
      h_ref   = h_of(hy_pre);
      ovr_ref = (s == S_FIRST);
    end
    if (s_pre == S_MAG && s == S_FIRST) found_ref = trim;
    if ((s_pre == S_FIRST || s_pre == S_RUN) && s == S_RUN) begin
      run_ref = ovr_ref ? ext_pre : found_ref;
      want    = hyst_code(run_ref, h_ref, d_pre);
      n_run   = n_run + 1;
      if (trim !== want)
        flag(K_HYST, $sformatf("run: trim %b after dec %b with t_run %0d and h %0d, want %b",
                               trim, d_pre, t_of(run_ref), h_ref, want));
    end
  endtask

  always @(negedge clk) begin
    // the registers change in this time step's update region: here they hold their old values
    s_pre   = dut.u_seq.state;
    d_pre   = outp;
    hy_pre  = hyst;
    ext_pre = trim_ext;
    ne = ne + 1;
    #1;
    if (mon_on) begin
      check_edge();
      check_run();
    end
    pd_q    = (pd === 1'b1);
    cal_q   = (cal === 1'b1);
    ready_q = (ready === 1'b1);
  end

  // d: the model's OUTP changes T0_NS or more after the edge, so here it still holds the decision
  // of the previous rising edge, the first with cal = 0.
  always @(posedge clk)
    if (first_read) begin
      first_read = 1'b0;
      n_reads[last_vote] = n_reads[last_vote] + 1;
      if (outp !== !last_vote)
        flag(K_READ, $sformatf({"first read with ready high gave OUTP %b, the last calibration",
                                " vote %b; the input called for %b"}, outp, last_vote, !last_vote));
    end

  always @(pd) begin
    if (mon_on && $realtime - t_pd < T - 0.001)
      flag(K_GLITCH, $sformatf("pd went %b %0.3f ns after its last change", pd, $realtime - t_pd));
    t_pd = $realtime;
  end

  always @(posedge cal) begin
    #0.001;
    if (mon_on && pd !== 1'b0) flag(K_PDCAL, "cal rose with pd high");
  end

  // ---- Steps ---------------------------------------------------------------------------------
  task automatic to_power_down();
    @(posedge clk);
    #5 pd_req = 1'b1;
    repeat (4) @(negedge clk);
    #2;
    if (dut.u_seq.state != S_PD || pd !== 1'b1)
      fail("not in power-down four cycles after pd_req rose");
  endtask

  task automatic release_pd();
    @(posedge clk);
    #5 pd_req = 1'b0;
  endtask

  // pos: 0 the first falling edge in the mode, 1 two edges before leaving it, 2 the last edge in it
  function automatic bit at_target(input int mode, input int pos);
    int v, c;
    v = (pos == 0) ? 0 : (pos == 1) ? VOTES - 2 : VOTES - 1;
    c = (pos == 0) ? 1 : (pos == 1) ? SETTLE - 1 : SETTLE;
    case (mode)
      M_PD_HELD: return dut.u_seq.state == S_PD && pd_req === 1'b1;
      M_PD_REL:  return dut.u_seq.state == S_PD && pd_req === 1'b0;
      M_SETTLE:  return dut.u_seq.state == S_SETTLE && dut.u_seq.settle_cnt == c;
      M_SIGN:    return dut.u_seq.state == S_SIGN && dut.u_seq.vote_cnt == v;
      M_FIRST:   return dut.u_seq.state == S_FIRST;
      M_RUN:     return dut.u_seq.state == S_RUN;
      default:   return dut.u_seq.state == S_MAG
                        && dut.u_seq.bit_sel == (6'b100000 >> (mode - M_MAG))
                        && dut.u_seq.vote_cnt == v;
    endcase
  endfunction

  // Waits, at falling edges + 2 ns, for the mode; 0 if not within LIMIT edges.
  task automatic reach(input int mode, input int pos, output bit ok);
    int n;
    n = 0;
    while (!at_target(mode, pos) && n < LIMIT) begin
      @(negedge clk);
      #2;
      n = n + 1;
    end
    ok = at_target(mode, pos);
  endtask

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
  endtask

  // After a wake-up: ready, and the nearest code (or trim_ext on the override path).
  task automatic check_calibrated(input bit ovr_path, input logic [6:0] ext);
    bit ok;
    wait_ready(ok);
    if (!ok)
      fail($sformatf("no ready within %0d falling edges", LIMIT));
    else if (ovr_path) begin
      if (trim !== hyst_code(ext, h_ref, d_pre))
        fail($sformatf("trim %b on the override path, trim_ext %b, h %0d", trim, ext, h_ref));
    end else if (t_of(h_ref == 0 ? trim : found_ref) != nearest_t())
      fail($sformatf("code %0d, nearest %0d (offset %0.4f mV)",
                     t_of(h_ref == 0 ? trim : found_ref), nearest_t(), dut_m.v_os_mv));
  endtask

  // ---- a: offsets --------------------------------------------------------------------------
  integer n_a = 0;

  task automatic case_a(input real lsbs);
    begin_case($sformatf("a, offset %0.2f LSB", lsbs));
    n_a = n_a + 1;
    to_power_down();
    set_offset(lsbs);
    release_pd();
    check_calibrated(1'b0, 7'd0);
  endtask

  // ---- b: pd_req pulses --------------------------------------------------------------------
  integer n_b = 0, n_seen = 0;

  function automatic real offset_b(input int i);
    case (i % 10)
      0: return 10.4;   1: return -23.9;  2: return 0.3;   3: return -0.7;  4: return 47.1;
      5: return -62.9;  6: return 80.0;   7: return -31.1; 8: return 1.0;   default: return -12.6;
    endcase
  endfunction

  function automatic logic [6:0] ext_b(input int i);
    case (i % 6)
      0: return code_of(5);   1: return code_of(-17); 2: return 7'b1111111;
      3: return 7'b0111111;   4: return 7'b1000000;   default: return code_of(-1);
    endcase
  endfunction

  // wi: 0.5, 1, 2 cycles; ph: the pulse starts 5, 20, 30 or 45 ns after a falling edge (a
  // half-cycle pulse covers the next falling edge only from 30 and 45)
  task automatic case_b(input int mode, input int pos, input int wi, input int ph, input bit ovr);
    real        width, start;
    bit         ok, seen;
    int         ne0;
    logic [6:0] ext;
    width = (wi == 0) ? 0.5 * T : (wi == 1) ? T : 2.0 * T;
    start = (ph == 0) ? 5.0 : (ph == 1) ? 20.0 : (ph == 2) ? 30.0 : 45.0;
    begin_case($sformatf({"b, %0.1f-cycle pd_req pulse %0.0f ns after a falling edge, %s,",
                          " point %0d%s"}, width / T, start, mode_name(mode), pos, ovr_tag(ovr)));
    n_b = n_b + 1;
    to_power_down();
    trim_ovr = ovr;
    ext      = ext_b(n_b);
    trim_ext = ext;
    set_offset(offset_b(n_b));
    if (mode != M_PD_HELD) release_pd();
    @(negedge clk);
    #2;
    reach(mode, pos, ok);
    if (!ok) begin
      fail($sformatf("%s never reached", mode_name(mode)));
    end else begin
      #(start - 2.0);
      ne0     = ne;
      went_pd = 1'b0;
      pd_req  = !pd_req;
      #(width);
      pd_req  = !pd_req;
      seen    = (ne != ne0);
      if (seen) n_seen = n_seen + 1;
      // A pulse the synchroniser took reaches the mode register two falling edges later.
      repeat (3) @(negedge clk);
      #2;
      if (mode != M_PD_HELD && mode != M_PD_REL) begin
        if (seen && !went_pd) fail("the synchroniser took the pulse, and no power-down followed");
        if (!seen && went_pd) fail("power-down after a pulse that the synchroniser did not take");
      end
      if (pd_req) begin
        repeat (4) @(negedge clk);
        #2;
        if (dut.u_seq.state != S_PD || pd !== 1'b1)
          fail("not in power-down after the short release");
        release_pd();
      end
      check_calibrated(ovr, ext);
    end
    trim_ovr = 1'b0;
  endtask

  // ---- c: override -------------------------------------------------------------------------
  // when: 0 trim_ovr high from the release, 1 raised in the last settle cycle, 2 raised in the
  // sign step (too late: the search runs and its code stays in run)
  task automatic case_c(input logic [6:0] ext, input int when);
    bit    ok, ovr_path;
    string how;
    case (when)
      0:       how = "high from the release";
      1:       how = "raised in the last settle cycle";
      default: how = "raised in the sign step";
    endcase
    begin_case($sformatf("c, override to %0d, trim_ovr %s", t_of(ext), how));
    ovr_path = (when != 2);
    to_power_down();
    set_offset(-23.9);
    trim_ovr = (when == 0);
    trim_ext = ext;
    release_pd();
    searched = 1'b0;
    if (when != 0) begin
      @(negedge clk);
      #2;
      reach(when == 1 ? M_SETTLE : M_SIGN, when == 1 ? 2 : 0, ok);
      if (!ok) fail("mode for raising trim_ovr never reached");
      #18 trim_ovr = 1'b1;
    end
    wait_ready(ok);
    if (!ok) begin
      fail($sformatf("no ready within %0d falling edges", LIMIT));
    end else if (ovr_path) begin
      if (searched) fail("a search step ran on the override path");
      if (cal_edges != SETTLE)
        fail($sformatf("cal high for %0d falling edges on the override path, settle is %0d",
                       cal_edges, SETTLE));
      if (trim !== ext) fail($sformatf("trim %b after override, trim_ext %b", trim, ext));
      for (int i = 0; i < 4; i++) begin
        @(posedge clk);
        #5 trim_ext = code_of(37 - 29 * i);
        @(negedge clk);
        #2;
        if (trim !== trim_ext || ready !== 1'b1)
          fail($sformatf("run: trim %b, ready %b after trim_ext went %b", trim, ready, trim_ext));
      end
    end else begin
      if (!searched) fail("no search after trim_ovr rose too late");
      if (t_of(trim) != nearest_t())
        fail($sformatf("code %0d, nearest %0d", t_of(trim), nearest_t()));
      @(posedge clk);
      #5 trim_ext = code_of(41);
      repeat (2) @(negedge clk);
      #2;
      if (t_of(trim) != nearest_t()) fail("the found code followed trim_ext in run");
    end
    trim_ovr = 1'b0;
  endtask

  // ---- e: reset ----------------------------------------------------------------------------
  task automatic case_e(input int mode, input int pos);
    bit ok, stayed;
    begin_case($sformatf("e, reset in %s", mode_name(mode)));
    to_power_down();
    set_offset(-23.9);
    release_pd();
    @(negedge clk);
    #2;
    reach(mode, pos, ok);
    if (!ok) begin
      fail($sformatf("%s never reached", mode_name(mode)));
    end else begin
      #10 rst_n = 1'b0;
      #0.001;
      if (pd !== 1'b1 || cal !== 1'b0 || trim !== 7'd0 || ready !== 1'b0)
        fail($sformatf("at reset: pd %b, cal %b, trim %b, ready %b", pd, cal, trim, ready));
      pd_req = 1'b1;
      repeat (3) @(posedge clk);
      #10 rst_n = 1'b1;
      // pd_req high through the release: power-down must hold, with no wake-up on the way
      stayed = 1'b1;
      repeat (6) begin
        @(negedge clk);
        #2;
        if (dut.u_seq.state != S_PD || pd !== 1'b1 || cal !== 1'b0 || ready !== 1'b0) stayed = 1'b0;
      end
      if (!stayed) fail("left power-down after the release of reset with pd_req high");
      release_pd();
      check_calibrated(1'b0, 7'd0);
    end
  endtask

  // ---- Hysteresis: flips and window ----------------------------------------------------------
  localparam real FLIP_MV = 30.0;   // beyond every threshold: each decision follows the input
  localparam int  N_FLIP  = 12;     // flips a check

  // mean LSB of the model: the end codes' thresholds over 126 steps
  function automatic real lsb_mv();
    return (dut_m.threshold_mv(7'b1111111, 1'b0) - dut_m.threshold_mv(7'b0111111, 1'b0)) / 126.0;
  endfunction

  // In run: the input alternates every cycle, so every decision flips; after each falling edge
  // the code must be hyst_code(c_run, h, the decision), alternating t_run - h and t_run + h.
  integer n_flips = 0;
  task automatic flips(input int h, input logic [6:0] c_run);
    logic       d;
    logic [6:0] want, last_code;
    @(negedge clk);
    #2;
    for (int i = 0; i < N_FLIP; i++) begin
      d   = i[0];
      vin = (d ? FLIP_MV : -FLIP_MV) * 1.0e-3;
      @(negedge clk);
      #2;
      want = hyst_code(c_run, h, d);
      n_flips = n_flips + 1;
      if (outp !== d)
        fail($sformatf("flip %0d: OUTP %b, the input called for %b", i, outp, d));
      else if (trim !== want)
        fail($sformatf("flip %0d: trim %b (t = %0d) after dec %b, want %b (t_run %0d, h %0d)", i,
                       trim, t_of(trim), d, want, t_of(c_run), h));
      else if (i > 0 && h > 0 && t_of(last_code) - t_of(trim) != (d ? 1 : -1) *
               ((t_of(c_run) + h > 63 ? 63 : t_of(c_run) + h)
                - (t_of(c_run) - h < -63 ? -63 : t_of(c_run) - h)))
        fail($sformatf("flip %0d: code went from %0d to %0d", i, t_of(last_code), t_of(trim)));
      last_code = trim;
    end
  endtask

  // The window the run sees: the input ramps up in steps of 0.02 LSB from (h + 3) LSB below
  // t_run's threshold until OUTP rises, then down until it falls. up - dn against the model's
  // thresholds at the two codes (within 0.05 LSB: two steps and the settling of the code), and
  // against (min(t + h, 63) - max(t - h, -63)) LSB (within 0.1 LSB: the weights' spread); where
  // |t_run| <= 63 - h the window is centred on t_run's threshold within 0.1 LSB.
  integer n_win = 0;
  task automatic window(input int h, input logic [6:0] c_run);
    real    lsb, th0, step, v, up, dn, w_meas, w_codes, w_want, ctr;
    bit     got;
    int     t, t_hi, t_lo, n;
    logic [6:0] c_hi, c_lo;
    lsb  = lsb_mv();
    th0  = dut_m.threshold_mv(c_run, 1'b0);
    step = 0.02 * lsb;
    t    = t_of(c_run);
    t_hi = (t + h > 63) ? 63 : t + h;
    t_lo = (t - h < -63) ? -63 : t - h;
    c_hi = hyst_code(c_run, h, 1'b0);
    c_lo = hyst_code(c_run, h, 1'b1);
    n_win = n_win + 1;
    @(negedge clk);
    #2;
    v   = th0 - (h + 3) * lsb;
    vin = v * 1.0e-3;
    repeat (3) @(negedge clk);
    #2;
    got = 1'b0;
    n   = 0;
    while (!got && n < 2 * (2 * h + 6) * 50) begin
      v   = v + step;
      vin = v * 1.0e-3;
      @(negedge clk);
      #2;
      got = (outp === 1'b1);
      n   = n + 1;
    end
    up = v;
    if (!got) begin
      fail($sformatf("window, t_run %0d, h %0d: OUTP never rose on the ramp up", t, h));
      return;
    end
    got = 1'b0;
    n   = 0;
    while (!got && n < 2 * (2 * h + 6) * 50) begin
      v   = v - step;
      vin = v * 1.0e-3;
      @(negedge clk);
      #2;
      got = (outp === 1'b0);
      n   = n + 1;
    end
    dn = v;
    if (!got) begin
      fail($sformatf("window, t_run %0d, h %0d: OUTP never fell on the ramp down", t, h));
      return;
    end
    w_meas  = up - dn;
    w_codes = dut_m.threshold_mv(c_hi, 1'b0) - dut_m.threshold_mv(c_lo, 1'b0);
    w_want  = (t_hi - t_lo) * lsb;
    ctr     = (up + dn) / 2.0;
    if ((w_meas - w_codes) > 0.05 * lsb || (w_codes - w_meas) > 0.05 * lsb)
      fail($sformatf({"window, t_run %0d, h %0d: %0.4f mV from the ramps, %0.4f mV between the",
                      " thresholds at codes %0d and %0d"}, t, h, w_meas, w_codes, t_of(c_lo),
                     t_of(c_hi)));
    if ((w_meas - w_want) > 0.1 * lsb || (w_want - w_meas) > 0.1 * lsb)
      fail($sformatf("window, t_run %0d, h %0d: %0.3f LSB, want %0d LSB", t, h, w_meas / lsb,
                     t_hi - t_lo));
    if ((t <= 63 - h && t >= -(63 - h)) && ((ctr - th0) > 0.1 * lsb || (th0 - ctr) > 0.1 * lsb))
      fail($sformatf("window, t_run %0d, h %0d: centred %0.3f LSB from t_run's threshold", t, h,
                     (ctr - th0) / lsb));
    if (h > 0 && (t > 63 - h || t < -(63 - h)))
      $display({"window near the end: t_run %0d, h %0d: %0.3f LSB (codes %0d to %0d), centre",
                " %0.3f LSB from t_run's threshold"}, t, h, w_meas / lsb, t_lo, t_hi,
               (ctr - th0) / lsb);
  endtask

  // ---- f: every hyst setting after a search ----------------------------------------------
  integer n_f = 0;
  task automatic case_f(input logic [1:0] hy, input real lsbs);
    begin_case($sformatf("f, hyst %0d, offset %0.2f LSB", hy, lsbs));
    n_f = n_f + 1;
    to_power_down();
    hyst = hy;
    set_offset(lsbs);
    release_pd();
    check_calibrated(1'b0, 7'd0);
    flips(h_of(hy), found_ref);
    window(h_of(hy), found_ref);
  endtask

  // ---- g: override with hysteresis ---------------------------------------------------------
  integer n_g = 0;
  task automatic case_g(input logic [1:0] hy, input logic [6:0] ext);
    bit ok;
    begin_case($sformatf("g, hyst %0d, override to %0d (%b)", hy, t_of(ext), ext));
    n_g = n_g + 1;
    to_power_down();
    hyst     = hy;
    trim_ovr = 1'b1;
    trim_ext = ext;
    set_offset(-23.9);
    release_pd();
    wait_ready(ok);
    if (!ok) fail($sformatf("no ready within %0d falling edges", LIMIT));
    else begin
      flips(h_of(hy), ext);
      window(h_of(hy), ext);
    end
    trim_ovr = 1'b0;
  endtask

  // trim_ext changed in run at hyst = 2: the code follows it, h applied around it
  task automatic case_g_follow();
    bit         ok;
    logic [6:0] ext [8];
    logic       d;
    ext = '{code_of(37), code_of(8), code_of(-21), code_of(-50), code_of(62), code_of(-63),
            7'b1000000, 7'b0000000};
    begin_case("g, hyst 2, override, trim_ext changed in run");
    n_g = n_g + 1;
    to_power_down();
    hyst     = 2'd2;
    trim_ovr = 1'b1;
    trim_ext = code_of(37);
    set_offset(10.4);
    release_pd();
    wait_ready(ok);
    if (!ok) fail($sformatf("no ready within %0d falling edges", LIMIT));
    else
      for (int i = 0; i < 8; i++)
        for (int k = 0; k < 2; k++) begin
          @(posedge clk);
          #5 trim_ext = ext[i];
          d   = k[0] ^ i[0];
          vin = (d ? FLIP_MV : -FLIP_MV) * 1.0e-3;
          @(negedge clk);   // the decision taken before the change
          #2;
          @(negedge clk);
          #2;
          if (trim !== hyst_code(ext[i], 2, d))
            fail($sformatf("run: trim %b after trim_ext went %b and dec %b, want %b", trim,
                           ext[i], d, hyst_code(ext[i], 2, d)));
        end
    trim_ovr = 1'b0;
  endtask

  // ---- h: hyst sampled only at the end of settle -----------------------------------------
  // hy0 at the release; hy1 set at the mode (pos as reach's), 18 ns after a falling edge; the run
  // must show h_of(want)
  integer n_h = 0;
  task automatic case_h(input logic [1:0] hy0, input int mode, input int pos,
                        input logic [1:0] hy1, input logic [1:0] want);
    bit ok;
    begin_case($sformatf("h, hyst %0d at the release, %0d from %s point %0d: h %0d in run", hy0,
                         hy1, mode_name(mode), pos, h_of(want)));
    n_h = n_h + 1;
    to_power_down();
    hyst = hy0;
    set_offset(-31.1);
    release_pd();
    if (mode != M_PD_REL) begin
      @(negedge clk);
      #2;
    end
    reach(mode, pos, ok);
    if (!ok) begin
      fail($sformatf("%s never reached", mode_name(mode)));
      return;
    end
    #16 hyst = hy1;
    check_calibrated(1'b0, 7'd0);
    flips(h_of(want), found_ref);
  endtask

  // changed in run, and held there; taken at the next wake-up
  task automatic case_h_run();
    begin_case("h, hyst 3 at the release, 1 then 0 then 2 in run: h 4; next wake-up h 2");
    n_h = n_h + 1;
    to_power_down();
    hyst = 2'd3;
    set_offset(47.1);
    release_pd();
    check_calibrated(1'b0, 7'd0);
    flips(4, found_ref);
    @(posedge clk);
    #5 hyst = 2'd1;
    flips(4, found_ref);
    @(posedge clk);
    #5 hyst = 2'd0;
    flips(4, found_ref);
    @(posedge clk);
    #5 hyst = 2'd2;
    flips(4, found_ref);
    to_power_down();
    release_pd();
    check_calibrated(1'b0, 7'd0);
    flips(2, found_ref);
  endtask

  // ---- Dual ------------------------------------------------------------------------------
  integer dual_failures;
  bit     dual_done;
  tb_dual u_dual (.failures(dual_failures), .done(dual_done));

  // ---- Sequence ----------------------------------------------------------------------------
  initial begin
    #(2.0 * T + 10.0) rst_n = 1'b1;
    repeat (4) @(negedge clk);
    #2;
    mon_on = 1'b1;

    // a
    for (int k = -63; k <= 62; k++) begin
      case_a(k + 0.1);
      case_a(k + 0.9);
    end
    case_a(63.3);  case_a(-63.3);  case_a(63.6);  case_a(-63.6);  case_a(64.5);  case_a(-64.5);
    case_a(80.0);  case_a(-80.0);  case_a(200.0); case_a(-200.0);
    case_a(0.0);   case_a(0.3);    case_a(-0.3);  case_a(0.4);    case_a(-0.4);  case_a(0.6);
    case_a(-0.6);  case_a(0.7);    case_a(-0.7);
    case_a(1.0);   case_a(-1.0);   case_a(1.3);   case_a(-1.3);   case_a(10.4);  case_a(-10.4);

    // b
    for (int mode = 0; mode < N_MODES; mode++)
      for (int pos = 0; pos < 3; pos++)
        if (pos == 0 || mode == M_SETTLE || mode == M_SIGN || mode >= M_MAG)
          for (int wi = 0; wi < 3; wi++)
            for (int ph = 0; ph < 4; ph++) case_b(mode, pos, wi, ph, 1'b0);
    for (int mode = 0; mode <= M_RUN; mode++)
      for (int pos = 0; pos < 3; pos++)
        if (mode != M_SIGN && (pos == 0 || mode == M_SETTLE))
          for (int wi = 0; wi < 3; wi++)
            for (int ph = 0; ph < 4; ph++) case_b(mode, pos, wi, ph, 1'b1);

    // c
    case_c(code_of(-17), 0);
    case_c(7'b1111111, 0);
    case_c(7'b0111111, 0);
    case_c(7'b1000000, 0);
    case_c(code_of(9), 1);
    case_c(code_of(9), 2);

    // d: both votes met
    begin_case("d");
    if (n_reads[0] == 0 || n_reads[1] == 0)
      fail($sformatf("first reads after a last vote of 0: %0d, of 1: %0d; both needed",
                     n_reads[0], n_reads[1]));

    // e
    case_e(M_RUN, 0);
    case_e(M_MAG + 2, 1);

    // f
    for (int hy = 0; hy < 4; hy++) begin
      case_f(hy, -40.3);  case_f(hy, -10.4);  case_f(hy, -0.4);   case_f(hy, 0.3);
      case_f(hy, 10.4);   case_f(hy, 23.9);   case_f(hy, 59.1);   case_f(hy, -59.9);
      case_f(hy, 61.1);   case_f(hy, -61.9);  case_f(hy, 62.1);   case_f(hy, -62.9);
      case_f(hy, 63.6);   case_f(hy, -63.6);
    end

    // g: |t_run| from 63 - h to 63 of both signs, and inside
    for (int hy = 0; hy < 4; hy++) begin
      for (int t = 63 - h_of(hy); t <= 63; t++) begin
        case_g(hy, code_of(t));
        case_g(hy, code_of(-t));
      end
      case_g(hy, code_of(17));  case_g(hy, code_of(-40));  case_g(hy, code_of(1));
      case_g(hy, 7'b1000000);   case_g(hy, 7'b0000000);
    end
    case_g_follow();

    // h
    case_h(2'd0, M_PD_REL, 0, 2'd3, 2'd3);
    case_h(2'd1, M_SETTLE, 0, 2'd3, 2'd3);
    case_h(2'd1, M_SETTLE, 2, 2'd2, 2'd2);
    case_h(2'd3, M_SIGN, 0, 2'd0, 2'd3);
    case_h(2'd2, M_MAG + 3, 0, 2'd1, 2'd2);
    case_h(2'd1, M_MAG + 5, 2, 2'd3, 2'd1);
    case_h(2'd1, M_FIRST, 0, 2'd3, 2'd1);
    case_h(2'd0, M_RUN, 0, 2'd3, 2'd0);
    case_h_run();

    // b at hyst = 3
    hyst = 2'd3;
    for (int wi = 0; wi < 3; wi++)
      for (int ph = 0; ph < 4; ph++) begin
        case_b(M_SETTLE, 2, wi, ph, 1'b0);
        case_b(M_FIRST, 0, wi, ph, 1'b0);
        case_b(M_RUN, 0, wi, ph, 1'b0);
        case_b(M_MAG + 5, 2, wi, ph, 1'b0);
        case_b(M_RUN, 0, wi, ph, 1'b1);
      end
    hyst = 2'd0;

    // dual
    wait (dual_done);
    failures = failures + dual_failures;

    $display({"cases: a %0d, b %0d (%0d pulses seen by the synchroniser), c 6, e 2, f %0d,",
              " g %0d, h %0d"}, n_a, n_b, n_seen, n_f, n_g, n_h);
    $display("first reads checked: %0d after a last vote of 0, %0d after 1",
             n_reads[0], n_reads[1]);
    $display("run edges checked against the hysteresis: %0d; flips %0d; windows %0d",
             n_run, n_flips, n_win);
    $display("dual failures: %0d", dual_failures);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(STOP_T);
    scen = "watchdog";
    fail("the bench did not end within 400000 cycles");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
