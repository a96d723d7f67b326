`timescale 1ps/1fs

module vinsco_sequencer (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               spread_en,
  input  logic               dither_en,
  input  logic [24:0]        word,
  input  logic               standby,
  input  logic               ckr_alive,
  input  logic [11:0]        count,
  input  logic [13:0]        k_gain,
  input  logic [15:0]        k_inv,
  input  logic [8:0]         fine_code,
  input  logic [5:0]         code,
  input  logic signed [7:0]  code_moves,
  input  logic signed [15:0] e,
  input  logic [24:0]        spread_offset,
  input  logic               locked,
  output logic [3:0]         state,
  output logic               dco_en,
  output logic               count_window,
  output logic               count_clear,
  output logic               cal_err,
  output logic               timeout,
  output logic [24:0]        core_word,
  output logic [4:0]         band_select,
  output logic [8:0]         fine_center,
  output logic               loop_en,
  output logic               dither_core,
  output logic               div_hold,
  output logic               freeze,
  output logic               wake_mode,
  output logic [1:0]         gear_mode,
  output logic               slew,
  output logic signed [4:0]  wake_move,
  output logic               align_request,
  output logic               integ_load,
  output logic signed [23:0] integ_step,
  output logic               spread_run,
  output logic               spread_hold,
  output logic               k_init,
  output logic               k_learn,
  output logic               k_track,
  output logic               lock_arm,
  output logic [15:0]        g_inv
);

  localparam logic [3:0] S_IDLE     = 4'd0;
  localparam logic [3:0] S_START    = 4'd1;
  localparam logic [3:0] S_SEARCH   = 4'd2;
  localparam logic [3:0] S_NEAREST  = 4'd3;
  localparam logic [3:0] S_END_BAND = 4'd4;
  localparam logic [3:0] S_GAIN     = 4'd5;
  localparam logic [3:0] S_LEARN    = 4'd6;
  localparam logic [3:0] S_REFINE   = 4'd7;
  localparam logic [3:0] S_RUN      = 4'd8;
  localparam logic [3:0] S_SLEEP    = 4'd9;
  localparam logic [3:0] S_STANDBY  = 4'd10;
  localparam logic [3:0] S_WAKE     = 4'd11;
  localparam logic [3:0] S_CAL_ERR  = 4'd12;

  localparam int FRAC_BITS      = 20;
  localparam int BAND_START     = 16;
  localparam int FINE_MID       = 128;
  localparam int FINE_LOW       = 16;
  localparam int FINE_HIGH      = 240;
  localparam int FINE_UNITS     = 256;
  localparam int COUNT_MODULUS  = 8;
  localparam int NEAREST_LOG    = 7;
  localparam int SETTLE_CYCLES  = 4;
  localparam int HOLDOFF_CYCLES = 6;
  localparam int START_LIMIT    = 64;
  localparam int START_RELEASE  = 8;
  localparam int LEARN_RELEASE  = 2;
  localparam int LEARN_SETTLE   = 32;
  localparam int LEARN_CYCLES   = 128;
  localparam int REFINE_AVERAGE = 64;
  localparam int REFINE_SETTLE  = 32;
  localparam int SLEEP_CYCLES   = 4;
  localparam int GEAR_CYCLES    = 16;
  // wake: the landing is the third fb after the release, which is seen here LANDING_READ cycles after
  // the ring is enabled, two reference cycles of drift after the ring's start. a whole-period move sent
  // now shows in the conversion seen MOVE_LAG cycles later.
  localparam int LANDING_READ   = 3;
  localparam int LANDING_AGE    = 2;
  localparam int MOVE_LAG       = 6;
  localparam int FIRST_AGE      = LANDING_AGE + MOVE_LAG;
  localparam int ALIVE_CHECK    = 6;
  // the second measurement reads MEASURE_READS conversions, or more until MEASURE_PAIRS differences
  // without a move between them are in, MEASURE_LIMIT at the most
  localparam int MEASURE_READS  = 5;
  localparam int MEASURE_PAIRS  = 3;
  localparam int MEASURE_LIMIT  = 12;
  localparam int READ_FIRST     = 3;
  localparam int FIT_RECIPROCAL = (65536 * 6 + MEASURE_READS * (MEASURE_READS * MEASURE_READS - 1) / 2)
                                  / (MEASURE_READS * (MEASURE_READS * MEASURE_READS - 1));
  localparam int CODE_MARGIN    = 4;
  localparam int CENTER_AHEAD   = 6;
  localparam int LANDING_READS  = 4;
  localparam int CAL_STANDBY    = 2;
  localparam int FINE_AIM_LOW   = 72;
  localparam int FINE_AIM_HIGH  = 184;
  localparam int WAKE_GEAR      = 12;
  // tile edges of the search, in lsb from the window's ends, so that neighbouring tiles overlap
  localparam int TILE_LOW       = 29;
  localparam int TILE_HIGH      = 28;
  localparam int TILE_SLACK     = 5;
  localparam int SEARCH_LIMIT   = 24;
  localparam int COLD_LIMIT     = 2048;
  localparam int WAKE_LIMIT     = 256;
  localparam int CODE_MAX       = 63;
  // the learning offset is 33/256 and not 1/8, because r then does not repeat every eight cycles and
  // the fb edge samples every quantization phase of the tdc whatever K is. with 1/8, K/8 near a whole
  // tdc step puts every sample at one phase and biases the learnt K by up to 15%.
  localparam int WORD_OFFSET    = 33 << (FRAC_BITS - 8);
  // the fine code's share of the step back is the offset over G, fed forward this many cycles after
  // the word, when the new word's first modulus starts its division
  localparam int FORWARD_STEP   = 2;
  // g_inv from the change of the 64-cycle sums, (512/33) in Q.16
  localparam int REFINE_SCALE   = 1016801;
  localparam int WORD_TOP       = 30 << FRAC_BITS;

  // count engine
  localparam logic [1:0] M_IDLE   = 2'd0;
  localparam logic [1:0] M_SETTLE = 2'd1;
  localparam logic [1:0] M_WINDOW = 2'd2;
  localparam logic [1:0] M_HOLD   = 2'd3;

  logic [1:0]  measure_phase;
  logic [7:0]  measure_timer;
  logic        measure_request;
  logic [2:0]  measure_log;
  logic        measure_done;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      measure_phase <= M_IDLE;
      measure_timer <= '0;
      measure_done  <= 1'b0;
      count_window  <= 1'b0;
      count_clear   <= 1'b1;
    end else if (state == S_IDLE) begin
      measure_phase <= M_IDLE;
      measure_timer <= '0;
      measure_done  <= 1'b0;
      count_window  <= 1'b0;
      count_clear   <= 1'b1;
    end else begin
      measure_done <= 1'b0;
      case (measure_phase)
        M_IDLE: begin
          count_clear <= 1'b1;
          if (measure_request) begin
            measure_phase <= M_SETTLE;
            measure_timer <= 8'(SETTLE_CYCLES - 1);
          end
        end
        M_SETTLE: begin
          if (measure_timer == 8'd2) count_clear <= 1'b0;
          if (measure_timer == 8'd0) begin
            measure_phase <= M_WINDOW;
            measure_timer <= 8'((1 << measure_log) - 1);
            count_window  <= 1'b1;
          end else begin
            measure_timer <= measure_timer - 1'b1;
          end
        end
        M_WINDOW: begin
          if (measure_timer == 8'd0) begin
            measure_phase <= M_HOLD;
            measure_timer <= 8'(HOLDOFF_CYCLES - 1);
            count_window  <= 1'b0;
          end else begin
            measure_timer <= measure_timer - 1'b1;
          end
        end
        default: begin
          if (measure_timer == 8'd0) begin
            measure_phase <= M_IDLE;
            measure_done  <= 1'b1;
          end else begin
            measure_timer <= measure_timer - 1'b1;
          end
        end
      endcase
    end
  end

  // count against target
  // the target over 2^L reference cycles at modulus 8 is word 2^L / 8, so the count is compared
  // with the word after a shift by 23 - L
  logic [44:0] count_scaled;
  logic [44:0] word_wide;
  logic        too_fast;

  assign count_scaled = {33'b0, count} << (FRAC_BITS + 3 - measure_log);
  assign word_wide    = {20'b0, word};
  assign too_fast     = count_scaled > word_wide;

  // coarse fine-step gain: g_inv = 224 (c16 + c240) / 2 / (word (c16 - c240)) in Q9.7
  logic [11:0] count_first;
  logic [11:0] count_second;
  logic        divide_start;
  logic        divide_busy;
  logic        divide_valid;
  logic [15:0] divide_quotient;
  logic [49:0] gain_numerator;
  logic [36:0] gain_denominator;
  logic [11:0] count_spread;

  // the fine code for the target, interpolated in period between the two counts, because the
  // period and not the frequency is near linear in the fine capacitance:
  // fine = 16 +- 224 |c16 - T| c240 / (T (c16 - c240)), with T = 16 times the learning word and counts
  // in units of 2^-16
  logic        divide_fine;
  logic        divide_band;
  logic [11:0] band_count_low;
  logic [11:0] band_count_high;
  logic [24:0] learn_word;
  logic        learn_down;
  logic [28:0] fine_distance;
  logic [28:0] distance_held;
  logic        fine_above;
  logic [15:0] fine_interpolated;

  assign count_spread      = count_first - count_second;
  // the offset goes towards the middle of the word's fraction, so the learning word's fraction stays
  // 33/256 or more from an integer and r sweeps. it goes downwards at the top modulus, where a carry
  // could not be taken.
  assign learn_down        = (word >= 25'(WORD_TOP)) || word[FRAC_BITS-1];
  assign learn_word        = learn_down ? word - 25'(WORD_OFFSET) : word + 25'(WORD_OFFSET);
  assign fine_above        = {1'b0, count_first, 16'b0} >= {4'b0, learn_word};
  assign fine_distance     = fine_above ? {1'b0, count_first, 16'b0} - {4'b0, learn_word}
                                        : {4'b0, learn_word} - {1'b0, count_first, 16'b0};
  assign fine_interpolated = fine_above ? 16'(FINE_LOW) + divide_quotient
                                        : (divide_quotient > 16'(FINE_LOW)) ? '0 : 16'(FINE_LOW) - divide_quotient;

  // the band step in fine codes is 224 times the step between the nearest-band counts over the counts'
  // change from fine 16 to 240, all at fine 128 or over 128 cycles at modulus 8
  assign gain_numerator   = divide_band ? {38'b0, band_count_low - band_count_high} * 50'd224 :
                            divide_fine ? {21'b0, distance_held} * 50'd224 * {38'b0, count_second}
                                        : (({38'b0, count_first} + {38'b0, count_second}) * 50'd112) << (FRAC_BITS + 7);
  assign gain_denominator = divide_band ? {25'b0, count_spread} :
                                          {12'b0, divide_fine ? learn_word : word} * {25'b0, count_spread};

  // the operands' products take a cycle of their own, so the divider starts a cycle after the request.
  // the fine distance is registered on every cycle as well. its count and word are still for a whole
  // count window before the request, so the held copy is current when the product takes it.
  logic [49:0] numerator_held;
  logic [36:0] denominator_held;
  logic        divide_go;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      distance_held    <= '0;
      numerator_held   <= '0;
      denominator_held <= '0;
      divide_go        <= 1'b0;
    end else begin
      distance_held    <= fine_distance;
      numerator_held   <= gain_numerator;
      denominator_held <= gain_denominator;
      divide_go        <= divide_start;
    end
  end

  vinsco_divide #(.NUM_BITS(50), .DEN_BITS(37), .QUO_BITS(16)) gain_divide (
    .clk         (ref_clk),
    .rst_n       (rst_n),
    .start       (divide_go),
    .numerator   (numerator_held),
    .denominator (denominator_held),
    .busy        (divide_busy),
    .valid       (divide_valid),
    .quotient    (divide_quotient)
  );

  // nearest band
  logic [44:0] distance_first;
  logic [44:0] distance_second;
  logic [44:0] first_scaled;
  logic [44:0] second_scaled;

  assign first_scaled    = {33'b0, count_first} << (FRAC_BITS + 3 - NEAREST_LOG);
  assign second_scaled   = {33'b0, count} << (FRAC_BITS + 3 - NEAREST_LOG);
  assign distance_first  = first_scaled > word_wide ? first_scaled - word_wide : word_wide - first_scaled;
  assign distance_second = second_scaled > word_wide ? second_scaled - word_wide : word_wide - second_scaled;

  // closed-loop fine-step gain from the settled change of the fine code across the word step back.
  // the fine code is averaged rather than the integrator, because the fine code settles once the
  // frequency does, while the integrator crawls through the TDC's dead zone at an integer word.
  // the change is 33/(256 G) codes, so g_inv in Q9.7 is 512/33 times the change of the 64-cycle sums.
  logic        offset_down;
  logic [14:0] sum_offset;
  logic [14:0] sum_nominal;
  logic [15:0] sum_change;
  logic [21:0] refined;
  logic [37:0] refined_wide;
  logic        refined_ok;

  assign sum_change = offset_down ? {1'b0, sum_offset} - {1'b0, sum_nominal}
                                  : {1'b0, sum_nominal} - {1'b0, sum_offset};
  assign refined_wide = {22'b0, sum_change} * 38'(REFINE_SCALE) + 38'(1 << 15);
  assign refined      = refined_wide[37:16];

  logic [6:0]        fine_share;
  logic [21:0]       share_wide;
  logic signed [9:0] fine_stepped;

  assign share_wide   = {6'b0, g_inv} * 22'd33 + 22'(1 << 14);
  assign fine_share   = 7'(share_wide >> 15);
  assign fine_stepped = offset_down ? $signed({1'b0, fine_center}) - $signed({3'b0, fine_share})
                                    : $signed({1'b0, fine_center}) + $signed({3'b0, fine_share});
  assign refined_ok = !sum_change[15] && (refined >= 22'(g_inv >> 1)) && (refined <= {5'b0, g_inv, 1'b0})
                      && (refined != '0) && (refined < 22'(1 << 16));

  logic [10:0] step;
  logic [2:0]  phase;
  logic        valid_code;

  assign valid_code = (code != 6'd0) && (code != 6'(CODE_MAX));

  // wake measurement
  // every wake figure is in the wake mode's frame: integer word, r held at 0 and the setpoint at 32,
  // so e is the code less 32 and a conversion's lag grows linearly with the ring's drift
  localparam int W_LAUNCH  = 0;
  localparam int W_SEARCH  = 1;
  localparam int W_RATE    = 2;
  localparam int W_MOVED   = 3;
  localparam int W_FINE    = 5;
  localparam int W_BAND    = 6;
  localparam int W_APPLY   = 7;
  localparam int W_MEASURE = 8;
  localparam int W_SETTLE  = 9;
  localparam int W_CLOSE   = 10;

  logic [4:0]         wake_integer;
  logic signed [21:0] wake_fraction;
  logic [2:0]         landing_count;
  logic signed [17:0] landing_sum;
  logic signed [17:0] landing_ref;
  logic               calibrating;
  logic               searching;
  logic               search_late;
  logic               second;
  logic signed [6:0]  moves_issued;
  logic signed [6:0]  moves_visible;
  logic signed [6:0]  moves_pending;
  logic signed [6:0]  rate_moves;
  logic [4:0]         elapsed;
  logic [4:0]         rate_elapsed;
  logic signed [23:0] rate_lag;
  logic signed [23:0] rate;
  logic signed [23:0] rate_periods;
  logic signed [23:0] correction;
  logic signed [11:0] fine_target;
  logic signed [11:0] fine_shift;
  logic [4:0]         band_target;
  logic signed [2:0]  band_taken;
  logic [8:0]         band_step;
  logic [15:0]        k_now;
  logic [3:0]         reads;
  logic [3:0]         pairs;
  logic signed [17:0] sum_diff;
  logic signed [15:0] previous_e;
  logic signed [6:0]  previous_moves;
  logic               have_previous;
  logic signed [17:0] expected;
  logic signed [23:0] moved_lag;
  logic signed [40:0] tile_product;
  logic [4:0]         target_elapsed;
  logic signed [23:0] landing_mirror;
  logic               late_now;
  logic [1:0]         tile_advance;
  logic signed [23:0] tile_high;
  logic signed [23:0] tile_lag;
  logic [4:0]         tile_elapsed;
  logic signed [23:0] predicted_lag;
  logic signed [17:0] move_factor;
  logic signed [23:0] inverse_operand;
  logic signed [16:0] inverse_factor;
  logic signed [40:0] inverse_product;
  logic signed [23:0] count_operand;
  logic signed [17:0] count_factor;
  logic signed [41:0] count_product;
  logic signed [6:0]  recentre;
  logic signed [23:0] center_lag;
  logic signed [23:0] center_held;
  logic signed [23:0] predicted;
  logic signed [40:0] tile_late;
  logic signed [40:0] tile_early;
  logic signed [21:0] sum_fit;
  logic               fit_ok;
  logic signed [11:0] fine_change;
  logic signed [11:0] fine_moved;
  logic [24:0]        word_now;
  logic [24:0]        word_rounded;
  logic [3:0]         wake_phase;
  logic [2:0]         wake_step;

  function automatic logic [12:0] reciprocal(input logic [4:0] n);
    case (n)
      5'd2: reciprocal = 13'd2048;
      5'd3: reciprocal = 13'd1365;
      5'd4: reciprocal = 13'd1024;
      5'd5: reciprocal = 13'd819;
      5'd6: reciprocal = 13'd683;
      5'd7: reciprocal = 13'd585;
      5'd8: reciprocal = 13'd512;
      5'd9: reciprocal = 13'd455;
      5'd10: reciprocal = 13'd410;
      5'd11: reciprocal = 13'd372;
      5'd12: reciprocal = 13'd341;
      5'd13: reciprocal = 13'd315;
      5'd14: reciprocal = 13'd293;
      5'd15: reciprocal = 13'd273;
      5'd16: reciprocal = 13'd256;
      5'd17: reciprocal = 13'd241;
      5'd18: reciprocal = 13'd228;
      5'd19: reciprocal = 13'd216;
      5'd20: reciprocal = 13'd205;
      5'd21: reciprocal = 13'd195;
      5'd22: reciprocal = 13'd186;
      5'd23: reciprocal = 13'd178;
      5'd24: reciprocal = 13'd171;
      5'd25: reciprocal = 13'd164;
      5'd26: reciprocal = 13'd158;
      5'd27: reciprocal = 13'd152;
      5'd28: reciprocal = 13'd146;
      5'd29: reciprocal = 13'd141;
      5'd30: reciprocal = 13'd137;
      5'd31: reciprocal = 13'd132;
      default: reciprocal = 13'd4095;
    endcase
  endfunction

  assign word_now      = word - spread_offset;
  assign word_rounded  = word_now + 25'(1 << (FRAC_BITS - 1));
  assign calibrating   = landing_count != 3'(LANDING_READS);
  assign moves_visible = 7'(code_moves);
  assign moves_pending = moves_issued - moves_visible;
  assign elapsed       = 5'(LANDING_AGE) + 5'(step) - 5'(LANDING_READ);

  // lag of a conversion with the moves seen in it taken back out, in Q.8 lsb from the held landing.
  // a move is a period of the drifted ring, which is K (1 + d) lsb; the rate is first taken with K and
  // then once more with the drift that the first pass found (k_now).
  assign moved_lag = 24'(e) - 24'(landing_ref) + 24'($signed({1'b0, k_gain}) * moves_visible);

  // the last read's code from mid code, plus its step over the cycles until the closing alignment
  assign center_lag = 24'($signed({1'b0, code, 8'b0}) - 24'(32 << 8))
                      + ((valid_code && have_previous && previous_moves == moves_visible)
                         ? 24'((e - previous_e) * $signed(5'(CENTER_AHEAD))) : 24'(0));

  // search by whole periods. the tile of a conversion is the range of drift (lsb a cycle, mirrored so
  // that the search runs upwards) whose lag lands inside the window after the moves that it sees. the
  // first tile starts at the least drift that the saturated landing allows, half of (TILE_HIGH -
  // landing) a cycle, and is the conversion FIRST_AGE cycles from the ring's start. each later tile
  // takes as many more periods as keep its low edge under the high edge of the tile before it,
  // (edge + TILE_LOW + TILE_HIGH) / K, so that no drift slips between two tiles. the edge used is one
  // tile old, which only errs towards overlap.
  assign target_elapsed = (elapsed > 5'(31 - MOVE_LAG)) ? 5'd31 : elapsed + 5'(MOVE_LAG);
  assign late_now       = searching ? search_late : (code == 6'(CODE_MAX));
  assign landing_mirror = late_now ? 24'(landing_ref) : -24'(landing_ref);
  assign tile_product   = late_now ? tile_late : tile_early;
  assign tile_advance   = (inverse_product >>> 24 < 41'sd1) ? 2'd1 :
                          (inverse_product >>> 24 > 41'sd3) ? 2'd3 : 2'(inverse_product >>> 24);

  // lag in the wake frame of the first conversion that a move sent now can reach, once the
  // correction acts, three cycles of drift after the step count's own, the fraction's drift after it,
  // less every move sent, in periods of the corrected ring
  assign predicted_lag = 24'(landing_ref) + 24'($signed(rate[17:0]) * $signed({1'b0, step[5:0] + 6'd3}))
                         + 24'(expected * $signed(7'(MOVE_LAG)))
                         - 24'($signed({1'b0, k_now}) * moves_issued);

  // two multipliers serve the wake in turn, one by 1/K (or 1/G, or 1/N), one by a reciprocal of a
  // count (or K): the search's tiles and steps, the rates, the corrections and the recentring
  always_comb begin
    inverse_operand = '0;
    inverse_factor  = {1'b0, k_inv};
    case (wake_phase)
      4'(W_LAUNCH):  inverse_operand = ((24'(TILE_HIGH << 8) - ((step == '0) ? 24'(landing_ref) : -24'(landing_ref)))
                                        * 24'(FIRST_AGE / 2))
                                       + ((step == '0) ? 24'(landing_ref) : -24'(landing_ref)) + 24'(TILE_LOW << 8);
      4'(W_SEARCH):  inverse_operand = tile_high + 24'((TILE_LOW + TILE_HIGH - TILE_SLACK) << 8);
      4'(W_RATE):    inverse_operand = center_held;
      4'(W_MOVED): begin
        inverse_operand = rate;
        inverse_factor  = {4'b0, reciprocal(wake_integer)};
      end
      4'(W_FINE):    inverse_operand = rate;
      4'(W_BAND): begin
        inverse_operand = correction;
        inverse_factor  = {1'b0, g_inv};
      end
      4'(W_APPLY):   inverse_operand = predicted;
      default:       inverse_operand = '0;
    endcase
  end
  assign inverse_product = inverse_operand * $signed(inverse_factor);

  always_comb begin
    count_operand = '0;
    count_factor  = '0;
    if (state == S_STANDBY) begin
      count_operand = 24'(wake_fraction);
      count_factor  = {4'b0, k_gain};
    end else begin
      case (wake_phase)
        4'(W_SEARCH): begin
          count_operand = tile_lag;
          count_factor  = {5'b0, reciprocal(tile_elapsed)};
        end
        4'(W_RATE): begin
          count_operand = !second ? rate_lag : fit_ok ? 24'(sum_fit) : 24'(sum_diff);
          count_factor  = !second ? {5'b0, reciprocal(rate_elapsed)} :
                          fit_ok  ? 18'(FIT_RECIPROCAL) : {5'b0, reciprocal(5'(pairs))};
        end
        4'(W_MOVED): begin
          count_operand = rate;
          count_factor  = move_factor;
        end
        default: ;
      endcase
    end
  end
  assign count_product = count_operand * $signed(count_factor);

  // corrections: the fine codes that cancel the ring's error through 1/G
  assign fine_change = -12'((inverse_product + 41'sd4194304) >>> 23);
  assign fine_moved  = $signed({3'b0, fine_code}) + fine_change;
  assign recentre    = 7'((inverse_product + 41'sd8388608) >>> 24);

  // sequence
  logic [2:0]  bit_index;
  logic [4:0]  band_decided;
  logic [4:0]  band_trial;
  logic        slow_end;
  logic [11:0] deadline;
  logic        deadline_active;
  logic [4:0]  gear_count;

  assign band_trial = band_decided | (5'd1 << bit_index);
  logic        wake_gear;

  assign gear_mode  = (gear_count == '0) ? 2'd0 :
                      !wake_gear         ? 2'd1 :
                      (gear_count > 5'(WAKE_GEAR)) ? 2'd2 : 2'd3;
  assign slew       = wake_gear && gear_count != '0;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= S_IDLE;
      step            <= '0;
      phase           <= '0;
      bit_index       <= '0;
      band_decided    <= '0;
      slow_end        <= 1'b0;
      count_first     <= '0;
      count_second    <= '0;
      measure_request <= 1'b0;
      measure_log     <= '0;
      divide_start    <= 1'b0;
      divide_fine     <= 1'b0;
      divide_band     <= 1'b0;
      offset_down     <= 1'b0;
      sum_offset      <= '0;
      sum_nominal     <= '0;
      wake_integer    <= 5'(BAND_START);
      wake_fraction   <= '0;
      landing_count   <= '0;
      landing_sum     <= '0;
      landing_ref     <= '0;
      searching       <= 1'b0;
      search_late     <= 1'b0;
      moves_issued    <= '0;
      tile_high       <= '0;
      tile_lag        <= '0;
      tile_elapsed    <= 5'd31;
      rate_elapsed    <= 5'(LANDING_AGE);
      rate_lag        <= '0;
      rate            <= '0;
      rate_periods    <= '0;
      correction      <= '0;
      fine_target     <= '0;
      band_target     <= '0;
      band_step       <= 9'(FINE_UNITS / 4);
      band_count_low  <= '0;
      band_count_high <= '0;
      second          <= 1'b0;
      rate_moves      <= '0;
      fine_shift      <= '0;
      band_taken      <= '0;
      k_now           <= '0;
      expected        <= '0;
      center_held     <= '0;
      predicted       <= '0;
      tile_late       <= '0;
      tile_early      <= '0;
      sum_fit         <= '0;
      fit_ok          <= 1'b0;
      move_factor     <= '0;
      reads           <= '0;
      pairs           <= '0;
      sum_diff        <= '0;
      previous_e      <= '0;
      previous_moves  <= '0;
      have_previous   <= 1'b0;
      wake_phase      <= '0;
      wake_step       <= '0;
      wake_move       <= '0;
      align_request   <= 1'b0;
      integ_load      <= 1'b0;
      integ_step      <= '0;
      wake_gear       <= 1'b0;
      deadline        <= '0;
      deadline_active <= 1'b0;
      gear_count      <= '0;
      dco_en          <= 1'b0;
      cal_err         <= 1'b0;
      timeout         <= 1'b0;
      core_word       <= 25'(COUNT_MODULUS << FRAC_BITS);
      band_select     <= 5'(BAND_START);
      fine_center     <= 9'(FINE_MID);
      loop_en         <= 1'b0;
      dither_core     <= 1'b0;
      div_hold        <= 1'b1;
      freeze          <= 1'b0;
      wake_mode       <= 1'b0;
      spread_run      <= 1'b0;
      spread_hold     <= 1'b1;
      k_init          <= 1'b1;
      k_learn         <= 1'b0;
      k_track         <= 1'b0;
      lock_arm        <= 1'b0;
      g_inv           <= 16'(64 << 7);
    end else begin
      measure_request <= 1'b0;
      divide_start    <= 1'b0;
      wake_move       <= '0;
      align_request   <= 1'b0;
      integ_load      <= 1'b0;
      step            <= step + 1'b1;
      if (state == S_STANDBY) expected <= 18'(count_product >>> FRAC_BITS);
      center_held     <= center_lag;
      if (state == S_WAKE && wake_phase == 4'(W_LAUNCH) && step == '0) tile_late  <= inverse_product;
      if (state == S_WAKE && wake_phase == 4'(W_LAUNCH) && step == 11'd1) tile_early <= inverse_product;
      if (gear_count != '0) gear_count <= gear_count - 1'b1;

      // time-out to lock, after a cold start or a wake
      if (deadline_active) begin
        if (locked) begin
          deadline_active <= 1'b0;
        end else if (deadline == '0) begin
          deadline_active <= 1'b0;
          timeout         <= 1'b1;
        end else begin
          deadline <= deadline - 1'b1;
        end
      end

      if (!enable) begin
        state           <= S_IDLE;
        phase           <= 3'd0;
        deadline_active <= 1'b0;
        gear_count      <= '0;
        wake_gear       <= 1'b0;
        landing_count   <= '0;
        wake_step       <= '0;
        dco_en          <= 1'b0;
        cal_err         <= 1'b0;
        core_word       <= 25'(COUNT_MODULUS << FRAC_BITS);
        band_select     <= 5'(BAND_START);
        fine_center     <= 9'(FINE_MID);
        loop_en         <= 1'b0;
        dither_core     <= 1'b0;
        div_hold        <= 1'b1;
        freeze          <= 1'b0;
        wake_mode       <= 1'b0;
        spread_run      <= 1'b0;
        spread_hold     <= 1'b1;
        k_init          <= 1'b1;
        k_learn         <= 1'b0;
        k_track         <= 1'b0;
        lock_arm        <= 1'b0;
      end else begin
        case (state)

          // ring on at band 16, fine 128
          S_IDLE: begin
            state           <= S_START;
            step            <= '0;
            phase           <= 3'd0;
            timeout         <= 1'b0;
            dco_en          <= 1'b1;
            deadline        <= 12'(COLD_LIMIT - 1);
            deadline_active <= 1'b1;
          end

          S_START: begin
            if (phase == 3'd0) begin
              if (ckr_alive) begin
                phase    <= 3'd1;
                step     <= '0;
                div_hold <= 1'b0;
              end else if (step == 11'(START_LIMIT - 1)) begin
                state   <= S_CAL_ERR;
                cal_err <= 1'b1;
                timeout <= 1'b1;
              end
            end else if (step == 11'(START_RELEASE - 1)) begin
              state           <= S_SEARCH;
              phase           <= 3'd0;
              k_init          <= 1'b0;
              bit_index       <= 3'd4;
              band_decided    <= '0;
            end
          end

          // five-step binary band search, windows of 8 to 64 cycles
          S_SEARCH: begin
            if (phase == 3'd0) begin
              band_select     <= band_trial;
              measure_log     <= (bit_index == 3'd0) ? 3'd6 : 3'(3'd7 - bit_index);
              measure_request <= 1'b1;
              phase           <= 3'd1;
            end else if (measure_done) begin
              if (bit_index == 3'd0) begin
                band_decided <= too_fast ? band_trial : band_decided;
                band_select  <= too_fast ? band_trial : band_decided;
                state        <= S_NEAREST;
                phase        <= 3'd0;
              end else begin
                if (too_fast) band_decided <= band_trial;
                bit_index <= bit_index - 1'b1;
                phase     <= 3'd0;
              end
            end
          end

          // nearer of the last two bands on 128-cycle counts
          S_NEAREST: begin
            case (phase)
              3'd0: begin
                measure_log     <= 3'(NEAREST_LOG);
                measure_request <= 1'b1;
                phase           <= 3'd1;
              end
              3'd1: if (measure_done) begin
                count_first    <= count;
                band_count_low <= count;
                if (band_decided == 5'd31 && too_fast) begin
                  state    <= S_END_BAND;
                  slow_end <= 1'b1;
                  phase    <= 3'd0;
                end else if (band_decided == 5'd0 && !too_fast) begin
                  state    <= S_END_BAND;
                  slow_end <= 1'b0;
                  phase    <= 3'd0;
                end else if (band_decided == 5'd31) begin
                  state <= S_GAIN;
                  phase <= 3'd0;
                end else begin
                  band_select     <= band_decided + 1'b1;
                  measure_request <= 1'b1;
                  phase           <= 3'd2;
                end
              end
              default: if (measure_done) begin
                band_count_high <= count;
                if (distance_first <= distance_second) band_select <= band_decided;
                state <= S_GAIN;
                phase <= 3'd0;
              end
            endcase
          end

          // end band once more with the fine code at its far end
          S_END_BAND: begin
            if (phase == 3'd0) begin
              fine_center     <= slow_end ? 9'(FINE_UNITS) : 9'd0;
              measure_log     <= 3'(NEAREST_LOG);
              measure_request <= 1'b1;
              phase           <= 3'd1;
            end else if (measure_done) begin
              fine_center <= 9'(FINE_MID);
              if (slow_end ? too_fast : (count_scaled < word_wide)) begin
                state   <= S_CAL_ERR;
                cal_err <= 1'b1;
              end else begin
                state <= S_GAIN;
                phase <= 3'd0;
              end
            end
          end

          // coarse G from counts at fine 16 and 240
          S_GAIN: begin
            case (phase)
              3'd0: begin
                fine_center     <= 9'(FINE_LOW);
                measure_log     <= 3'(NEAREST_LOG);
                measure_request <= 1'b1;
                phase           <= 3'd1;
              end
              3'd1: if (measure_done) begin
                count_first     <= count;
                fine_center     <= 9'(FINE_HIGH);
                measure_request <= 1'b1;
                phase           <= 3'd2;
              end
              3'd2: if (measure_done) begin
                count_second <= count;
                phase        <= 3'd3;
              end
              3'd3: begin
                if (count_first <= count_second) begin
                  state   <= S_CAL_ERR;
                  cal_err <= 1'b1;
                end else begin
                  divide_fine  <= 1'b0;
                  divide_start <= 1'b1;
                  phase        <= 3'd4;
                end
              end
              3'd4: if (divide_valid) begin
                g_inv        <= (divide_quotient == '0) ? 16'd1 : divide_quotient;
                divide_fine  <= 1'b1;
                divide_start <= 1'b1;
                phase        <= 3'd5;
              end
              3'd5: if (divide_valid) begin
                fine_center  <= (fine_interpolated > 16'(FINE_UNITS)) ? 9'(FINE_UNITS) : fine_interpolated[8:0];
                divide_fine  <= 1'b0;
                divide_band  <= 1'b1;
                divide_start <= band_count_low > band_count_high;
                phase        <= (band_count_low > band_count_high) ? 3'd6 : 3'd7;
              end
              3'd6: if (divide_valid) begin
                band_step   <= (divide_quotient > 16'(FINE_UNITS)) ? 9'(FINE_UNITS) : divide_quotient[8:0];
                divide_band <= 1'b0;
                phase       <= 3'd7;
              end
              default: begin
                divide_band <= 1'b0;
                state     <= S_LEARN;
                phase     <= 3'd0;
                step      <= '0;
                div_hold  <= 1'b1;
                offset_down <= learn_down;
                core_word <= learn_word;
                dither_core <= dither_en;
              end
            endcase
          end

          // loop closed at word + 33/256, K learnt, fine code summed over the last 64 cycles
          S_LEARN: begin
            if (step == 11'(LEARN_RELEASE - 1)) begin
              div_hold   <= 1'b0;
              loop_en    <= 1'b1;
              gear_count <= 5'(GEAR_CYCLES);
            end
            if (step == 11'(LEARN_RELEASE + LEARN_SETTLE - 1)) k_learn <= 1'b1;
            if (step == 11'(LEARN_RELEASE + LEARN_SETTLE)) begin
              sum_offset  <= '0;
              sum_nominal <= '0;
            end
            if (step >= 11'(LEARN_RELEASE + LEARN_SETTLE + LEARN_CYCLES - REFINE_AVERAGE))
              sum_offset <= sum_offset + 15'(fine_code);
            if (step == 11'(LEARN_RELEASE + LEARN_SETTLE + LEARN_CYCLES - 1)) begin
              k_learn <= 1'b0;
              state   <= S_REFINE;
              step    <= '0;
            end
          end

          // G from the settled change of the fine code across the step back
          S_REFINE: begin
            if (step == '0) begin
              core_word <= word;
              lock_arm  <= 1'b1;
            end
            // the fine centre takes the step's share through the coarse 1/G, so the loop only makes
            // up the error of 1/G. it moves two cycles after the word, because the core registers the
            // word ahead of its accumulator and the divider takes a new modulus one division after the
            // accumulator. a ring step a cycle early or late leaves 33/256 of a dco period of phase
            // error (0.13 K lsb) at the step.
            if (step == 11'(FORWARD_STEP)) begin
              fine_center <= (fine_stepped < 10'sd0)              ? 9'd0 :
                             (fine_stepped > 10'sd0 + FINE_UNITS) ? 9'(FINE_UNITS) : fine_stepped[8:0];
            end
            if (step >= 11'(REFINE_SETTLE) && step < 11'(REFINE_AVERAGE + REFINE_SETTLE))
              sum_nominal <= sum_nominal + 15'(fine_code);
            if (step == 11'(REFINE_AVERAGE + REFINE_SETTLE)) begin
              if (refined_ok) g_inv <= refined[15:0];
              state   <= S_RUN;
              k_track <= 1'b1;
            end
          end

          // closed loop
          S_RUN: begin
            core_word   <= word;
            spread_run  <= spread_en;
            spread_hold <= 1'b0;
            if (gear_count == '0) begin
              wake_gear <= 1'b0;
              wake_step <= '0;
            end
            if (standby) begin
              state         <= S_SLEEP;
              step          <= '0;
              landing_count <= '0;
              freeze      <= 1'b1;
              div_hold    <= 1'b1;
              lock_arm    <= 1'b0;
              k_track     <= 1'b0;
              spread_hold <= 1'b1;
              gear_count  <= '0;
              wake_gear   <= 1'b0;
              wake_step   <= '0;
              deadline_active <= 1'b0;
            end
          end

          // integrator frozen and divider held before the ring stops
          S_SLEEP: begin
            if (step == 11'(SLEEP_CYCLES - 1)) begin
              state         <= S_STANDBY;
              step          <= '0;
              dco_en        <= 1'b0;
              wake_integer  <= (word_rounded[24:FRAC_BITS] < 5'(COUNT_MODULUS)) ? 5'(COUNT_MODULUS)
                                                                             : word_rounded[24:FRAC_BITS];
              wake_fraction <= $signed({1'b0, word_rounded[24:FRAC_BITS], 20'b0}) - $signed({1'b0, word_now});
            end
          end

          // ring stopped at the held codes. the divider's hold is let go here, while ckr is stopped, so
          // that the ring's first edge releases it, and the ring starts CAL_STANDBY cycles later at the
          // soonest, so that every start sees the same release. the reads of the landing at the end of a
          // cold start leave at once, a real standby when it is let go.
          S_STANDBY: begin
            core_word   <= {wake_integer, 20'b0};
            wake_mode   <= 1'b1;
            dither_core <= 1'b0;
            div_hold    <= 1'b0;
            if (step >= 11'(CAL_STANDBY) && (calibrating || !standby)) begin
              state           <= S_WAKE;
              wake_phase      <= 4'(W_LAUNCH);
              wake_step       <= calibrating ? 3'd0 : 3'd1;
              step            <= '0;
              dco_en          <= 1'b1;
              searching       <= 1'b0;
              moves_issued    <= '0;
              if (!calibrating) begin
                deadline        <= 12'(WAKE_LIMIT - 1);
                deadline_active <= 1'b1;
              end
            end
          end

          // wake: landing, search by whole periods, a first correction, a second measurement on the
          // running ring, then the loop closes at the word. a ring that has not started by the search's
          // first reads is dead.
          S_WAKE: begin
            if (step == 11'(ALIVE_CHECK) && !ckr_alive && wake_phase == 4'(W_SEARCH)) begin
              state   <= S_CAL_ERR;
              cal_err <= 1'b1;
              timeout <= 1'b1;
            end
            case (wake_phase)
              4'(W_LAUNCH): if (step == 11'(LANDING_READ - 1)) wake_phase <= 4'(W_SEARCH);

              4'(W_SEARCH): begin
                if (calibrating) begin
                  // landing reads at the end of cold start: four stops and starts, then a wake
                  landing_count <= landing_count + 1'b1;
                  landing_sum   <= (landing_count == '0) ? 18'(e) : landing_sum + 18'(e);
                  if (landing_count == 3'(LANDING_READS - 1))
                    landing_ref <= ((landing_sum + 18'(e)) >>> 2) - (expected <<< 1);
                  state    <= S_SLEEP;
                  step     <= '0;
                  div_hold <= 1'b1;
                end else if (valid_code) begin
                  rate_lag     <= moved_lag;
                  rate_elapsed <= elapsed;
                  rate_moves   <= moves_visible;
                  second       <= 1'b0;
                  wake_phase   <= 4'(W_RATE);
                  wake_step    <= 3'd3;
                end else if (!searching) begin
                  searching    <= 1'b1;
                  search_late  <= late_now;
                  wake_step    <= 3'd2;
                  wake_move    <= late_now ? 5'(tile_product >>> 24) : -5'(tile_product >>> 24);
                  moves_issued <= late_now ? 7'(tile_product >>> 24) : -7'(tile_product >>> 24);
                  tile_lag     <= 24'($signed({1'b0, k_gain}) * 7'(tile_product >>> 24)) + 24'(TILE_HIGH << 8)
                                  - landing_mirror;
                  tile_elapsed <= target_elapsed;
                  tile_high    <= (24'(TILE_HIGH << 8) - landing_mirror) >>> 1;
                end else if (elapsed > 5'(SEARCH_LIMIT)) begin
                  // no drift inside the search's reach: the loop closes as it stands
                  wake_phase <= 4'(W_CLOSE);
                end else begin
                  wake_move    <= search_late ? 5'(tile_advance) : -5'(tile_advance);
                  moves_issued <= search_late ? moves_issued + 7'(tile_advance) : moves_issued - 7'(tile_advance);
                  tile_lag     <= tile_lag + 24'($signed({1'b0, k_gain}) * $signed({1'b0, tile_advance}));
                  tile_elapsed <= target_elapsed;
                  tile_high    <= 24'(count_product >>> 12);
                end
              end

              // rate of the lag in Q.8 lsb a cycle. the first pass takes it again with the moves counted in
              // periods of the drifted ring, K + rate / N lsb each: rate (1 + M / (N E)).
              4'(W_RATE): begin
                // after the second measurement's last read, its code and last step place the fb near mid
                // code for the alignment that closes the loop
                if (second) begin
                  wake_move    <= 5'(recentre);
                  moves_issued <= moves_issued + recentre;
                end
                rate        <= second ? (fit_ok ? 24'(count_product >>> 16) :
                                         (pairs >= 4'd2) ? 24'(count_product >>> 12) : 24'(expected))
                                      : 24'(count_product >>> 12);
                // M / (N E) in Q.16
                move_factor <= 18'((($signed(rate_moves) * $signed({1'b0, reciprocal(wake_integer)}))
                                    * $signed({1'b0, reciprocal(rate_elapsed)})) >>> 8);
                k_now       <= {2'b0, k_gain};
                wake_phase  <= (second || rate_moves == '0) ? 4'(W_FINE) : 4'(W_MOVED);
              end
              4'(W_MOVED): begin
                k_now      <= 16'($signed({2'b0, k_gain}) + 16'(inverse_product >>> 12));
                rate       <= rate + 24'(count_product >>> 16);
                wake_phase <= 4'(W_FINE);
              end

              // the ring's error against the word in Q.16 dco periods a cycle, less what the integer word
              // itself adds
              // the core goes back to the word here, so that its phase error has settled by the second
              // measurement's first read
              4'(W_FINE): begin
                correction <= 24'(inverse_product >>> 8) - 24'(wake_fraction >>> 4);
                core_word  <= word;
                wake_mode  <= 1'b0;
                wake_phase <= 4'(W_BAND);
              end

              // fine code after the correction through 1/G, and in the first pass up to two band steps
              // at their cold-start size to keep it FINE_AIM codes inside the tracking limits
              4'(W_BAND): begin
                fine_shift <= fine_change;
                predicted  <= predicted_lag;
                if (second) begin
                  // the remainder goes to the held integrator with its fraction, where the fine code's
                  // dither takes it up, and the band step's size is taken as measured
                  if (band_taken == -3'sd1) band_step <= 9'($signed({1'b0, band_step}) + 10'(fine_change));
                  if (band_taken == 3'sd1)  band_step <= 9'($signed({1'b0, band_step}) - 10'(fine_change));
                  integ_load <= 1'b1;
                  integ_step <= (inverse_product > 41'sd134217727)  ? -24'sd8388607 :
                                (inverse_product < -41'sd134217727) ?  24'sd8388607 : -24'(inverse_product >>> 4);
                  wake_phase <= 4'(W_SETTLE);
                end else if (fine_moved < 12'sd0 + FINE_AIM_LOW && band_select > 5'd1
                    && fine_moved + $signed({3'b0, band_step}) < 12'sd0 + FINE_AIM_LOW) begin
                  fine_target <= fine_moved + $signed({2'b0, band_step, 1'b0});
                  band_target <= band_select - 5'd2;
                  band_taken  <= -3'sd2;
                end else if (fine_moved < 12'sd0 + FINE_AIM_LOW && band_select != 5'd0) begin
                  fine_target <= fine_moved + $signed({3'b0, band_step});
                  band_target <= band_select - 5'd1;
                  band_taken  <= -3'sd1;
                end else if (fine_moved > 12'sd0 + FINE_AIM_HIGH && band_select < 5'd30
                             && fine_moved - $signed({3'b0, band_step}) > 12'sd0 + FINE_AIM_HIGH) begin
                  fine_target <= fine_moved - $signed({2'b0, band_step, 1'b0});
                  band_target <= band_select + 5'd2;
                  band_taken  <= 3'sd2;
                end else if (fine_moved > 12'sd0 + FINE_AIM_HIGH && band_select != 5'd31) begin
                  fine_target <= fine_moved - $signed({3'b0, band_step});
                  band_target <= band_select + 5'd1;
                  band_taken  <= 3'sd1;
                end else begin
                  fine_target <= fine_moved;
                  band_target <= band_select;
                  band_taken  <= '0;
                end
                if (!second) wake_phase <= 4'(W_APPLY);
              end

              // the first correction, and the periods that bring the fb back near mid code
              4'(W_APPLY): begin
                step          <= '0;
                fine_center <= (fine_center + fine_target - $signed({3'b0, fine_code}) < 12'sd0) ? 9'd0 :
                               (fine_center + fine_target - $signed({3'b0, fine_code}) > 12'sd0 + FINE_UNITS)
                                 ? 9'(FINE_UNITS)
                                 : 9'(fine_center + fine_target - $signed({3'b0, fine_code}));
                band_select   <= band_target;
                wake_move     <= 5'(recentre);
                moves_issued  <= moves_issued + recentre;
                reads         <= '0;
                pairs         <= '0;
                sum_diff      <= '0;
                sum_fit       <= '0;
                fit_ok        <= 1'b1;
                rate_moves    <= moves_issued + recentre;
                have_previous <= 1'b0;
                wake_phase    <= 4'(W_MEASURE);
                wake_step     <= 3'd4;
              end

              // the loop closes once the corrected ring has reached the fb, with the alignment of that
              // conversion, so that it starts from no phase error and no drift
              4'(W_SETTLE): wake_phase <= 4'(W_CLOSE);

              // second measurement, with the core back at the word: MEASURE_READS conversions from
              // READ_FIRST on. the slope is the least-squares fit when every read was valid and no move
              // lay between them, else the mean of the differences of neighbouring conversions that no
              // move lies between, so that each move starts a fresh intercept. a move is sent whenever a
              // code comes near an end of the TDC's window.
              4'(W_MEASURE): if (step >= 11'(READ_FIRST)) begin
                reads <= reads + 1'b1;
                sum_fit <= sum_fit + 22'($signed({1'b0, reads, 1'b0} - 6'(MEASURE_READS - 1)) * e);
                if (!valid_code || moves_visible != rate_moves || reads >= 4'(MEASURE_READS)) fit_ok <= 1'b0;
                if (valid_code) begin
                  if (have_previous && previous_moves == moves_visible) begin
                    sum_diff <= sum_diff + 18'(e) - 18'(previous_e);
                    pairs    <= pairs + 1'b1;
                  end
                  previous_e     <= e;
                  previous_moves <= moves_visible;
                  have_previous  <= 1'b1;
                end else begin
                  have_previous <= 1'b0;
                end
                if ((reads >= 4'(MEASURE_READS - 1) && pairs >= 4'(MEASURE_PAIRS - 1) && have_previous
                     && previous_moves == moves_visible && valid_code) || reads == 4'(MEASURE_LIMIT - 1)) begin
                  second       <= 1'b1;
                  wake_phase   <= 4'(W_RATE);
                end else if (moves_pending == '0 && code > 6'(CODE_MAX - CODE_MARGIN)) begin
                  wake_move    <= 5'sd1;
                  moves_issued <= moves_issued + 7'sd1;
                end else if (moves_pending == '0 && code < 6'(CODE_MARGIN)) begin
                  wake_move    <= -5'sd1;
                  moves_issued <= moves_issued - 7'sd1;
                end
              end

              default: begin
                state         <= S_RUN;
                align_request <= 1'b1;
                core_word   <= word;
                wake_mode   <= 1'b0;
                dither_core <= dither_en;
                freeze      <= 1'b0;
                div_hold    <= 1'b0;
                gear_count  <= 5'(2 * WAKE_GEAR);
                wake_gear   <= 1'b1;
                wake_step   <= 3'd5;
                lock_arm    <= 1'b1;
                k_track     <= 1'b1;
              end
            endcase
          end

          // calibration failed: loop open, band held, left only through the enable bit
          default: begin
            loop_en  <= 1'b0;
            div_hold <= 1'b1;
            k_learn  <= 1'b0;
          end
        endcase
      end

    end
  end

endmodule
