// gustwake_model: real-number model of the gustwake comparator macro (preamp, trim DAC, latch),
// for Icarus beside the calibration logic (rtl/gustwake_cal.sv). Hand-written.
//
// On each rising edge of clk with pd = 0 the macro decides on
//     v_d = v_in - th + n                     (mV; v_in = 0 while cal = 1: the gates are shorted)
//     th  = v_os + u                          (threshold at the pins)
//     u  -> s(t) + cal * h                    (the trim DAC's shift, settling as below)
//     s(t) = +sum_k b_k W_P[k]  for TS = 1,   -sum_k b_k W_N[k]  for TS = 0   (b_k = TM bit k)
//     n  ~ N(0, NOISE_UV)                     (input-referred noise, a fresh draw every decision)
// and OUTP = (v_d > 0) appears after the regeneration delay
//     t_d = T0 + TAU ln(V_SWING / (GAIN |v_d|)),   t_d = T0 where GAIN |v_d| >= V_SWING,
// with T0 and TAU of the edge that OUTP makes (rising: T0_R, TAU_R; falling: T0_F, TAU_F).
// The trim current reaches OP - ON through the preamp's output pole: after a change of trim or cal
// at t_c, from the settled value u_0 of the last change to u_1 = s(t) + cal * h, the shift follows
//     u(t') = u_1 + (u(t_c) - u_1 + (K_STEP - 1) (u_0 - u_1)) exp(-(t' - t_c) / TAU_OUT_NS),
// so a step from settled leaves K_STEP of itself at the change (the code's delay through the
// trim DAC's logic and its bit nodes' recovery charge), and a decision half a period after a code
// change (a search trial, a hysteresis step) sees the unsettled part of the step; with a static
// code u = s(t) + cal * h. threshold_mv() is the settled threshold of a code.
// v_os is one draw from N(0, OFFSET_SIGMA_MV) at time 0 (seed SEED); a bench may overwrite
// v_os_mv. In power-down the latch rests and the SR latch holds OUTP. The parameters are fitted per
// corner from block simulations (scripts/modelcheck.py writes them as defparams); the defaults
// below are its figures at tt (the datasheet names the run). OFFSET_SIGMA_MV is the largest
// sigma of the mismatch record (32 extracted seeds), used at every corner.

`timescale 1ns / 1fs

module gustwake_model #(
    // preamp
    parameter real GAIN            = 8.90,    // differential DC gain
    parameter real NOISE_UV        = 55.0,    // input-referred rms noise a decision
    parameter real TAU_OUT_NS      = 5.253,   // output time constant, from a code step's settling
    parameter real K_STEP          = 1.216,   // share of a code step unsettled at the change
    parameter real OFFSET_SIGMA_MV = 1.385,   // sigma of the offset before trim (ff_hot)
    parameter int  SEED            = 1,       // offset and noise draws
    // latch
    parameter real T0_R_NS         = 0.7227,  // delay with a full-swing input, OUTP rising
    parameter real TAU_R_NS        = 0.01567, // regeneration time constant, OUTP rising
    parameter real T0_F_NS         = 0.6252,  // delay with a full-swing input, OUTP falling
    parameter real TAU_F_NS        = 0.01587, // regeneration time constant, OUTP falling
    parameter real V_SWING         = 0.9,     // swing that ends the decision (VDD/2)
    // trim DAC: threshold shift of bit k, positive sign (TS = 1), mV
    parameter real W_P0            = 0.2618,
    parameter real W_P1            = 0.5234,
    parameter real W_P2            = 1.0463,
    parameter real W_P3            = 2.0916,
    parameter real W_P4            = 4.1817,
    parameter real W_P5            = 8.3656,
    // trim DAC: threshold shift of bit k, negative sign (TS = 0), magnitude, mV
    parameter real W_N0            = 0.2618,
    parameter real W_N1            = 0.5234,
    parameter real W_N2            = 1.0463,
    parameter real W_N3            = 2.0916,
    parameter real W_N4            = 4.1817,
    parameter real W_N5            = 8.3656,
    // half unit, on while cal = 1 (signed shift, mV)
    parameter real H_MV            = -0.1242
) (
    input  real        vin,    // V(INP) - V(INN), volts
    input  logic       clk,
    input  logic       pd,
    input  logic       cal,
    input  logic [6:0] trim,   // {TS, TM5..TM0}
    output logic       outp,
    output logic       outn
);

  real v_os_mv;         // offset before trim
  real u_from_mv = 0.0; // trim shift at the last change of trim or cal, with its share
  real u_to_mv   = 0.0; // its settled value after that change
  real u_new_mv;        // the settled value of a change
  real t_chg_ns  = 0.0; // time of that change
  real v_d_mv;          // overdrive of the last decision
  real t_d_ns;          // its delay
  integer seed_os = SEED;
  integer seed_n  = SEED + 7919;
  integer decisions = 0;

  function automatic real shift_mv(input logic [6:0] t);
    real wp[6], wn[6], s;
    wp[0] = W_P0; wp[1] = W_P1; wp[2] = W_P2; wp[3] = W_P3; wp[4] = W_P4; wp[5] = W_P5;
    wn[0] = W_N0; wn[1] = W_N1; wn[2] = W_N2; wn[3] = W_N3; wn[4] = W_N4; wn[5] = W_N5;
    s = 0.0;
    for (int k = 0; k < 6; k++)
      if (t[k]) s += t[6] ? wp[k] : -wn[k];
    shift_mv = s;
  endfunction

  function automatic real threshold_mv(input logic [6:0] t, input logic c);
    threshold_mv = v_os_mv + shift_mv(t) + (c ? H_MV : 0.0);
  endfunction

  // trim shift at time t_ns, settling from u_from_mv to u_to_mv
  function automatic real shift_now_mv(input real t_ns);
    if (TAU_OUT_NS <= 0.0) shift_now_mv = u_to_mv;
    else shift_now_mv = u_to_mv + (u_from_mv - u_to_mv) * $exp(-(t_ns - t_chg_ns) / TAU_OUT_NS);
  endfunction

  function automatic real delay_ns(input real vd_mv);
    real a_vd, t0, tau;
    t0  = (vd_mv > 0.0) ? T0_R_NS : T0_F_NS;
    tau = (vd_mv > 0.0) ? TAU_R_NS : TAU_F_NS;
    a_vd = GAIN * ((vd_mv < 0.0 ? -vd_mv : vd_mv) + 1.0e-12) * 1.0e-3;
    delay_ns = (a_vd >= V_SWING) ? t0 : t0 + tau * $ln(V_SWING / a_vd);
  endfunction

  initial begin
    // N(0, sigma) from the simulator's integer normal draw, 1e6 counts a sigma
    v_os_mv = OFFSET_SIGMA_MV * $dist_normal(seed_os, 0, 1000000) / 1.0e6;
    outp = 1'b0;
    outn = 1'b1;
  end

  always @(trim or cal) begin
    u_new_mv  = shift_mv(trim) + (cal ? H_MV : 0.0);
    u_from_mv = shift_now_mv($realtime) + (K_STEP - 1.0) * (u_to_mv - u_new_mv);
    u_to_mv   = u_new_mv;
    t_chg_ns  = $realtime;
  end

  always @(posedge clk) begin
    if (!pd) begin
      v_d_mv = (cal ? 0.0 : vin * 1.0e3) - (v_os_mv + shift_now_mv($realtime))
               + NOISE_UV * 1.0e-3 * $dist_normal(seed_n, 0, 1000000) / 1.0e6;
      t_d_ns = delay_ns(v_d_mv);
      decisions = decisions + 1;
      outp <= #(t_d_ns) (v_d_mv > 0.0);
      outn <= #(t_d_ns) !(v_d_mv > 0.0);
    end
  end

endmodule
