// gustwake_cal_engine: search engine of the calibration logic, one per channel, stepped by the
// sequencer (gustwake_cal_seq). The sign step at t = 0, then the 6-bit magnitude MSB first, each
// step a majority of VOTES decisions; the negative branch ends one code short and adds one to the
// final magnitude (review table, R2-1). In first and run it drives the run code t_run (the found
// code, or trim_ext on the override path) with hysteresis of h = 0, 1, 2, 4 LSB (hyst = 0..3):
//     t = t_run - h after dec = 1,   t = t_run + h after dec = 0,
// summed in 8 bits signed, saturated at -63 and +63, sent as {TS, TM} with TS = 1 for t > 0 and
// t = 0 as TS = 0, TM = 0. TS = 1 raises the threshold, so after dec = 1 the input must fall h
// LSB below t_run's threshold to flip (design description, Sign convention). At h = 0 the run
// code passes unchanged. The window is 2h LSB centred on t_run's threshold while
// |t_run| <= 63 - h; nearer the ends it narrows and shifts (review table, DR-22).

module gustwake_cal_engine #(
    parameter int VOTES = 7   // decisions per search step (odd: a strict majority)
) (
    input  logic       clk,
    input  logic       arst_n,    // synchronised reset, from the sequencer
    input  logic       dec,       // comparator decision, OUTP (1: INP above INN + threshold)
    input  logic [6:0] trim_ext,  // override code, sign-magnitude as trim
    input  logic [1:0] hyst_q,    // hysteresis setting, sampled by the sequencer
    // from the sequencer, for the falling edge now pending
    input  logic       wake,
    input  logic       take_ovr,
    input  logic       start,
    input  logic       vote,
    input  logic       last,
    input  logic [5:0] bit_sel,
    input  logic       run,
    input  logic       ovr,
    output logic [6:0] trim       // {TS, TM5..TM0}
);

  localparam int VW  = $clog2(VOTES + 1);
  localparam int MAJ = VOTES / 2 + 1;

  logic [VW-1:0] ones_cnt;   // votes with dec = 1 in this step
  logic          sign;       // 1: positive t
  logic [5:0]    mag;        // magnitude register (trial and kept bits)

  // ---- Search ----------------------------------------------------------------------------------
  // majority of this step, including the vote taken on this edge
  wire [VW-1:0] ones_now  = ones_cnt + VW'(dec);
  wire          maj_one   = (ones_now >= VW'(MAJ));
  // A trial bit is kept while the decision says the threshold is still on the side the sign
  // corrects: below zero (dec = 1) for a positive sign, above (dec = 0) for a negative one.
  wire          keep      = sign ? maj_one : !maj_one;
  wire [5:0]    mag_step  = keep ? mag : (mag & ~bit_sel);
  wire [5:0]    mag_next  = mag_step | (bit_sel >> 1);
  // final magnitude: the negative branch ends one short of the nearest code
  wire [5:0]    mag_final = (sign || mag_step == 6'd63) ? mag_step : mag_step + 6'd1;

  // ---- Run code with hysteresis ----------------------------------------------------------------
  wire        [6:0] code_run = ovr ? trim_ext : {sign, mag};
  wire        [2:0] h        = (hyst_q == 2'd3) ? 3'd4 : {1'b0, hyst_q};
  wire signed [7:0] t_run    = code_run[6] ? $signed({2'b00, code_run[5:0]})
                                           : -$signed({2'b00, code_run[5:0]});
  wire signed [7:0] h_s      = $signed({5'b00000, h});
  wire signed [7:0] t_h      = dec ? t_run - h_s : t_run + h_s;   // -67..67
  wire signed [7:0] t_sat    = (t_h > 8'sd63) ? 8'sd63 : (t_h < -8'sd63) ? -8'sd63 : t_h;
  wire        [5:0] t_abs    = t_sat[7] ? 6'(-t_sat) : 6'(t_sat);   // at most 63
  wire        [6:0] code_h   = {t_sat > 8'sd0, t_abs};
  wire        [6:0] code_nxt = (h == 3'd0) ? code_run : code_h;

  always_ff @(negedge clk or negedge arst_n) begin
    if (!arst_n) begin
      ones_cnt <= '0;
      sign     <= 1'b0;
      mag      <= 6'd0;
      trim     <= 7'd0;
    end else if (wake) begin
      trim <= 7'd0;
    end else if (take_ovr) begin
      trim <= trim_ext;
    end else if (start) begin
      ones_cnt <= '0;
    end else if (vote) begin
      if (!last) begin
        ones_cnt <= ones_now;
      end else begin
        ones_cnt <= '0;
        if (bit_sel == 6'd0) begin
          // sign step: dec = 1 at t = 0 means the threshold is below zero, so t is positive
          sign <= maj_one;
          mag  <= 6'b100000;
          trim <= {maj_one, 6'b100000};
        end else if (bit_sel[0]) begin
          mag  <= mag_final;
          trim <= {sign, mag_final};
        end else begin
          mag  <= mag_next;
          trim <= {sign, mag_next};
        end
      end
    end else if (run) begin
      trim <= code_nxt;
    end
  end

endmodule
