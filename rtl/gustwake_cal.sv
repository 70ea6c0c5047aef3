// gustwake_cal: calibration logic of the gustwake comparator macro, the sequencer with one
// search engine. On every release from power-down it powers the core up, lets the bias settle,
// shorts the pair's gates (cal = 1) and searches the signed trim code, sign first, then the 6-bit
// magnitude MSB first, each step a majority of VOTES decisions; ready rises one decision after the
// found code is driven. All registers take the falling clock edge, half a period from each
// decision (design description, Modes).
//
// Hysteresis: hyst is sampled with trim_ovr at the end of settle and held until the next
// power-down; h = 0, 1, 2, 4 LSB for hyst = 0..3. The first decision with cal = 0 (taken on the
// rising edge after the final code is driven, and read as the first with ready = 1) uses t_run
// itself; from the falling edge on which ready rises the code follows dec: t_run - h after
// dec = 1, t_run + h after dec = 0, saturated at +-63 (gustwake_cal_engine). On the override path
// t_run is trim_ext, followed in run as before. At hyst = 0 every output is as without it.

module gustwake_cal #(
    parameter int VOTES  = 7,   // decisions per search step (odd: a strict majority)
    parameter int SETTLE = 16   // cycles from pd falling to the first search vote
) (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous assert, released on a falling clock edge
    input  logic       pd_req,    // asynchronous power-down request
    input  logic       dec,       // comparator decision, OUTP (1: INP above INN + threshold)
    input  logic       trim_ovr,  // 1: use trim_ext instead of searching
    input  logic [6:0] trim_ext,  // override code, sign-magnitude as trim
    input  logic [1:0] hyst,      // hysteresis: h = 0, 1, 2, 4 LSB
    output logic       pd,        // to the macro's PD pin
    output logic       cal,       // to the macro's CAL pin
    output logic [6:0] trim,      // {TS, TM5..TM0}
    output logic       ready      // outputs valid
);

  logic       arst_n, wake, take_ovr, start, vote, last, run, ovr;
  logic [5:0] bit_sel;
  logic [1:0] hyst_q;

  gustwake_cal_seq #(.VOTES(VOTES), .SETTLE(SETTLE), .NCH(1)) u_seq (
      .clk(clk), .rst_n(rst_n), .pd_req(pd_req), .trim_ovr(trim_ovr), .hyst(hyst),
      .pd(pd), .cal(cal), .ready(ready),
      .arst_n(arst_n), .wake(wake), .take_ovr(take_ovr), .start(start), .vote(vote), .last(last),
      .bit_sel(bit_sel), .run(run), .ovr(ovr), .hyst_q(hyst_q)
  );

  gustwake_cal_engine #(.VOTES(VOTES)) u_eng (
      .clk(clk), .arst_n(arst_n), .dec(dec), .trim_ext(trim_ext), .hyst_q(hyst_q),
      .wake(wake), .take_ovr(take_ovr), .start(start), .vote(vote), .last(last),
      .bit_sel(bit_sel), .run(run), .ovr(ovr), .trim(trim)
  );

endmodule
