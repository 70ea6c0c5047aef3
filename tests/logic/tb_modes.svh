// Shared by the logic's benches (tb_logic.sv, tb_dual.sv, tb_reset.sv), included inside each
// module: the logic's modes as the benches name them, and the code helpers.

  // the logic's state_t
  localparam logic [2:0] S_PD = 3'd0, S_SETTLE = 3'd1, S_SIGN = 3'd2, S_MAG = 3'd3,
                         S_FIRST = 3'd4, S_RUN = 3'd5;

  // modes a case drives the logic into
  localparam int M_PD_HELD = 0,   // power-down, pd_req high
                 M_PD_REL  = 1,   // power-down, pd_req just released, still in the synchroniser
                 M_SETTLE  = 2,
                 M_SIGN    = 3,
                 M_FIRST   = 4,
                 M_RUN     = 5,
                 M_MAG     = 6;   // M_MAG + j: magnitude step j (trial bit 5 - j), j = 0..5
  localparam int N_MODES   = M_MAG + 6;

  // signed code t to {TS, TM}
  function automatic logic [6:0] code_of(input int t);
    logic [5:0] m;
    m = (t < 0) ? -t : t;
    return {t >= 0, m};
  endfunction

  // {TS, TM} to signed t
  function automatic int t_of(input logic [6:0] c);
    return c[6] ? int'(c[5:0]) : -int'(c[5:0]);
  endfunction

  // hysteresis in LSB of a hyst setting
  function automatic int h_of(input logic [1:0] hy);
    return (hy == 2'd3) ? 4 : int'(hy);
  endfunction

  // The code driven in run after decision d, from the run code c and h (design description,
  // hysteresis): c itself at h = 0; else t_run - h after d = 1, t_run + h after d = 0, saturated
  // at +-63, TS = 1 only for t > 0.
  function automatic logic [6:0] hyst_code(input logic [6:0] c, input int h, input logic d);
    int t;
    if (h == 0) return c;
    t = t_of(c) + (d ? -h : h);
    if (t > 63) t = 63;
    if (t < -63) t = -63;
    return (t > 0) ? {1'b1, 6'(t)} : {1'b0, 6'(-t)};
  endfunction

  function automatic string mode_name(input int mode);
    case (mode)
      M_PD_HELD: return "power-down";
      M_PD_REL:  return "power-down after release";
      M_SETTLE:  return "settle";
      M_SIGN:    return "sign step";
      M_FIRST:   return "first";
      M_RUN:     return "run";
      default:   return $sformatf("magnitude step %0d", mode - M_MAG);
    endcase
  endfunction

  function automatic string ovr_tag(input bit ovr);
    if (ovr) return ", override";
    return "";
  endfunction
