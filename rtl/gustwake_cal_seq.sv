// gustwake_cal_seq: sequencer of the calibration logic, shared by the search engines of one
// macro (gustwake_cal: one engine; gustwake_cal_dual: two). Reset and pd_req synchronisers, the
// mode machine (power-down, settle, sign step, magnitude steps, first, run), the override and
// hysteresis sampling at the end of settle, and pd, cal, ready. It tells the engines, for the
// falling edge now pending, what to do with their code; every engine searches in the same steps,
// so all end together. All registers take the falling clock edge (design description, Modes).

module gustwake_cal_seq #(
    parameter int VOTES  = 7,   // decisions per search step (odd: a strict majority)
    parameter int SETTLE = 16,  // cycles from pd falling to the first search vote
    parameter int NCH    = 1    // engines
) (
    input  logic             clk,
    input  logic             rst_n,     // asynchronous assert, released on a falling clock edge
    input  logic             pd_req,    // asynchronous power-down request
    input  logic             trim_ovr,  // 1: use trim_ext instead of searching
    input  logic [2*NCH-1:0] hyst,      // per engine, engine k in [2k+1:2k]
    output logic             pd,        // to the macro's PD pin
    output logic             cal,       // to the macro's CAL pin
    output logic             ready,     // outputs valid
    // to the engines
    output logic             arst_n,    // synchronised reset
    output logic             wake,      // leaving power-down: code 0
    output logic             take_ovr,  // end of settle, override path: code trim_ext
    output logic             start,     // end of settle, search path: the sign step begins
    output logic             vote,      // a vote of a search step
    output logic             last,      // the step's last vote
    output logic [5:0]       bit_sel,   // the step's trial bit, one-hot; 0 in the sign step
    output logic             run,       // first and run: the code follows dec (hysteresis)
    output logic             ovr,       // this wake-up took the override path
    output logic [2*NCH-1:0] hyst_q     // hyst sampled at the end of settle
);

  localparam int VW = $clog2(VOTES + 1);
  localparam int SW = $clog2(SETTLE + 1);

  // ---- Reset: asserted at once, released on a clock edge ----------------------------------------
  logic [1:0] rst_sync;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  assign arst_n = rst_sync[1];

  // ---- pd_req: one 2-flop synchroniser for both edges ------------------------------------------
  logic [1:0] pd_sync;
  always_ff @(negedge clk or negedge arst_n)
    if (!arst_n) pd_sync <= 2'b11;
    else         pd_sync <= {pd_sync[0], pd_req};
  wire pd_req_s = pd_sync[1];

  // ---- Mode machine ----------------------------------------------------------------------------
  typedef enum logic [2:0] {
    S_PD     = 3'd0,  // power-down (also the state out of reset)
    S_SETTLE = 3'd1,  // bias lines and preamp settle, cal = 1, trim = 0
    S_SIGN   = 3'd2,  // votes at t = 0 for the sign
    S_MAG    = 3'd3,  // votes on a magnitude trial
    S_FIRST  = 3'd4,  // found (or override) code driven, cal = 0; first decision pending
    S_RUN    = 3'd5   // ready = 1
  } state_t;

  state_t        state;
  logic [SW-1:0] settle_cnt;
  logic [VW-1:0] vote_cnt;   // votes taken in this step

  wire settle_end = (state == S_SETTLE) && (settle_cnt == SW'(SETTLE));

  // engine controls; none while a request is pending (the engines keep their code)
  assign wake     = !pd_req_s && (state == S_PD);
  assign take_ovr = !pd_req_s && settle_end && trim_ovr;
  assign start    = !pd_req_s && settle_end && !trim_ovr;
  assign vote     = !pd_req_s && (state == S_SIGN || state == S_MAG);
  assign last     = vote && (vote_cnt == VW'(VOTES - 1));
  assign run      = !pd_req_s && (state == S_FIRST || state == S_RUN);

  always_ff @(negedge clk or negedge arst_n) begin
    if (!arst_n) begin
      state      <= S_PD;
      pd         <= 1'b1;
      cal        <= 1'b0;
      ready      <= 1'b0;
      settle_cnt <= '0;
      vote_cnt   <= '0;
      bit_sel    <= 6'd0;
      ovr        <= 1'b0;
      hyst_q     <= '0;
    end else if (pd_req_s) begin
      // A request in any mode: power-down at this edge, any search abandoned.
      state <= S_PD;
      pd    <= 1'b1;
      cal   <= 1'b0;
      ready <= 1'b0;
    end else begin
      case (state)
        S_PD: begin
          state      <= S_SETTLE;
          pd         <= 1'b0;
          cal        <= 1'b1;
          settle_cnt <= SW'(1);
        end
        S_SETTLE: begin
          if (settle_end) begin
            ovr    <= trim_ovr;
            hyst_q <= hyst;
            if (trim_ovr) begin
              state <= S_FIRST;
              cal   <= 1'b0;
            end else begin
              // The sign step's trial is t = 0, which settle already drives: its first vote is
              // the decision of the next rising edge.
              state    <= S_SIGN;
              vote_cnt <= '0;
              bit_sel  <= 6'd0;
            end
          end else begin
            settle_cnt <= settle_cnt + SW'(1);
          end
        end
        S_SIGN, S_MAG: begin
          if (!last) begin
            vote_cnt <= vote_cnt + VW'(1);
          end else begin
            vote_cnt <= '0;
            if (state == S_SIGN) begin
              state   <= S_MAG;
              bit_sel <= 6'b100000;
            end else if (bit_sel[0]) begin
              state <= S_FIRST;
              cal   <= 1'b0;
            end else begin
              bit_sel <= bit_sel >> 1;
            end
          end
        end
        S_FIRST: begin
          // The first decision with cal = 0 and the final code was taken on the last rising edge.
          state <= S_RUN;
          ready <= 1'b1;
        end
        S_RUN: begin
        end
        default: begin
          state <= S_PD;
          pd    <= 1'b1;
          cal   <= 1'b0;
          ready <= 1'b0;
        end
      endcase
    end
  end

endmodule
