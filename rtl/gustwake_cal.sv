// gustwake_cal: calibration logic of the gustwake comparator macro. On every release from
// power-down it powers the core up, lets the bias settle, shorts the pair's gates (cal = 1) and
// searches the signed trim code, sign first, then the 6-bit magnitude MSB first, each step a
// majority of VOTES decisions; ready rises one decision after the found code is driven. All
// registers take the falling clock edge, half a period from each decision (doc/design.md, Modes).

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
    output logic       pd,        // to the macro's PD pin
    output logic       cal,       // to the macro's CAL pin
    output logic [6:0] trim,      // {TS, TM5..TM0}
    output logic       ready      // outputs valid
);

  localparam int VW = $clog2(VOTES + 1);
  localparam int SW = $clog2(SETTLE + 1);
  localparam int MAJ = VOTES / 2 + 1;

  // ---- Reset: asserted at once, released on a clock edge ----------------------------------------
  logic [1:0] rst_sync;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  wire arst_n = rst_sync[1];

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
  logic [VW-1:0] ones_cnt;   // votes with dec = 1 in this step
  logic          sign;       // 1: positive t
  logic [5:0]    mag;        // magnitude register (trial and kept bits)
  logic [5:0]    bit_sel;    // one-hot trial bit
  logic          ovr;        // the wake-up took the override path

  // Majority of this step, including the vote taken on this edge.
  wire [VW-1:0] ones_now  = ones_cnt + VW'(dec);
  wire          last_vote = (vote_cnt == VW'(VOTES - 1));
  wire          maj_one   = (ones_now >= VW'(MAJ));
  // A trial bit is kept while the decision says the threshold is still on the side the sign
  // corrects: below zero (dec = 1) for a positive sign, above (dec = 0) for a negative one.
  wire          keep      = sign ? maj_one : !maj_one;
  wire [5:0]    mag_step  = keep ? mag : (mag & ~bit_sel);
  // Final magnitude: the negative branch ends one short of the nearest code (see the header).
  wire [5:0]    mag_final = (sign || mag_step == 6'd63) ? mag_step : mag_step + 6'd1;

  always_ff @(negedge clk or negedge arst_n) begin
    if (!arst_n) begin
      state      <= S_PD;
      pd         <= 1'b1;
      cal        <= 1'b0;
      trim       <= 7'd0;
      ready      <= 1'b0;
      settle_cnt <= '0;
      vote_cnt   <= '0;
      ones_cnt   <= '0;
      sign       <= 1'b0;
      mag        <= 6'd0;
      bit_sel    <= 6'd0;
      ovr        <= 1'b0;
    end else if (pd_req_s) begin
      // A request in any mode: power-down at this edge, any search abandoned, last code kept.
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
          trim       <= 7'd0;
          settle_cnt <= SW'(1);
        end
        S_SETTLE: begin
          if (settle_cnt == SW'(SETTLE)) begin
            if (trim_ovr) begin
              state <= S_FIRST;
              cal   <= 1'b0;
              trim  <= trim_ext;
              ovr   <= 1'b1;
            end else begin
              // The sign step's trial is t = 0, which settle already drives: its first vote is
              // the decision of the next rising edge.
              state    <= S_SIGN;
              ovr      <= 1'b0;
              vote_cnt <= '0;
              ones_cnt <= '0;
            end
          end else begin
            settle_cnt <= settle_cnt + SW'(1);
          end
        end
        S_SIGN, S_MAG: begin
          if (!last_vote) begin
            vote_cnt <= vote_cnt + VW'(1);
            ones_cnt <= ones_now;
          end else begin
            vote_cnt <= '0;
            ones_cnt <= '0;
            if (state == S_SIGN) begin
              // dec = 1 at t = 0: the threshold is below zero, so t must be positive.
              sign    <= maj_one;
              state   <= S_MAG;
              bit_sel <= 6'b100000;
              mag     <= 6'b100000;
              trim    <= {maj_one, 6'b100000};
            end else if (bit_sel[0]) begin
              state <= S_FIRST;
              mag   <= mag_final;
              cal   <= 1'b0;
              trim  <= {sign, mag_final};
            end else begin
              bit_sel <= bit_sel >> 1;
              mag     <= mag_step | (bit_sel >> 1);
              trim    <= {sign, mag_step | (bit_sel >> 1)};
            end
          end
        end
        S_FIRST: begin
          // The first decision with cal = 0 and the final code was taken on the last rising edge.
          state <= S_RUN;
          ready <= 1'b1;
          if (ovr) trim <= trim_ext;
        end
        S_RUN: begin
          if (ovr) trim <= trim_ext;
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
