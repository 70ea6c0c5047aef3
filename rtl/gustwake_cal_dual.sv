// gustwake_cal_dual: calibration logic of the two-channel macro, the sequencer with two search
// engines (channels a and b). One pd, one cal and one ready: both channels wake on the shared bias,
// search in the same 49 votes and end together. trim_ovr is shared; trim_ext, hyst and the
// decision are per channel. Each engine behaves as gustwake_cal's (hysteresis there).

module gustwake_cal_dual #(
    parameter int VOTES  = 7,   // decisions per search step (odd: a strict majority)
    parameter int SETTLE = 16   // cycles from pd falling to the first search vote
) (
    input  logic       clk,
    input  logic       rst_n,       // asynchronous assert, released on a falling clock edge
    input  logic       pd_req,      // asynchronous power-down request
    input  logic       dec_a,       // channel a's decision, OUTP_A
    input  logic       dec_b,       // channel b's decision, OUTP_B
    input  logic       trim_ovr,    // 1: use trim_ext_a and trim_ext_b instead of searching
    input  logic [6:0] trim_ext_a,  // override codes, sign-magnitude as trim
    input  logic [6:0] trim_ext_b,
    input  logic [1:0] hyst_a,      // hysteresis: h = 0, 1, 2, 4 LSB
    input  logic [1:0] hyst_b,
    output logic       pd,          // to the macro's PD pin
    output logic       cal,         // to CAL_A and CAL_B
    output logic [6:0] trim_a,      // {TS_A, TM5_A..TM0_A}
    output logic [6:0] trim_b,      // {TS_B, TM5_B..TM0_B}
    output logic       ready        // outputs valid
);

  logic       arst_n, wake, take_ovr, start, vote, last, run, ovr;
  logic [5:0] bit_sel;
  logic [3:0] hyst_q;   // {b, a}

  gustwake_cal_seq #(.VOTES(VOTES), .SETTLE(SETTLE), .NCH(2)) u_seq (
      .clk(clk), .rst_n(rst_n), .pd_req(pd_req), .trim_ovr(trim_ovr), .hyst({hyst_b, hyst_a}),
      .pd(pd), .cal(cal), .ready(ready),
      .arst_n(arst_n), .wake(wake), .take_ovr(take_ovr), .start(start), .vote(vote), .last(last),
      .bit_sel(bit_sel), .run(run), .ovr(ovr), .hyst_q(hyst_q)
  );

  gustwake_cal_engine #(.VOTES(VOTES)) u_eng_a (
      .clk(clk), .arst_n(arst_n), .dec(dec_a), .trim_ext(trim_ext_a), .hyst_q(hyst_q[1:0]),
      .wake(wake), .take_ovr(take_ovr), .start(start), .vote(vote), .last(last),
      .bit_sel(bit_sel), .run(run), .ovr(ovr), .trim(trim_a)
  );

  gustwake_cal_engine #(.VOTES(VOTES)) u_eng_b (
      .clk(clk), .arst_n(arst_n), .dec(dec_b), .trim_ext(trim_ext_b), .hyst_q(hyst_q[3:2]),
      .wake(wake), .take_ovr(take_ovr), .start(start), .vote(vote), .last(last),
      .bit_sel(bit_sel), .run(run), .ovr(ovr), .trim(trim_b)
  );

endmodule
