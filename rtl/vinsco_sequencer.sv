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
  output logic               gear,
  output logic               pull_in,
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
  localparam int WAKE_SETTLE    = 2;
  localparam int WAKE_RESTARTS  = 3;
  localparam int WAKE_PERIOD    = 5;
  localparam int WAKE_LAST_READ = WAKE_RESTARTS * WAKE_PERIOD;
  localparam int WAKE_LAST_HOLD = WAKE_LAST_READ - 2;
  localparam int GEAR_CYCLES    = 16;
  localparam int PULL_CYCLES    = 8;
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

  assign gain_numerator   = divide_fine ? {21'b0, distance_held} * 50'd224 * {38'b0, count_second}
                                        : (({38'b0, count_first} + {38'b0, count_second}) * 50'd112) << (FRAC_BITS + 7);
  assign gain_denominator = {12'b0, divide_fine ? learn_word : word} * {25'b0, count_spread};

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

  // wake measurement
  logic [4:0]         wake_integer;
  logic signed [21:0] wake_fraction;
  logic signed [18:0] wake_sum;
  logic signed [15:0] wake_first;
  logic               wake_first_valid;
  logic [2:0]         wake_valid;
  logic [2:0]         wake_slot;
  logic signed [17:0] wake_mean;
  logic signed [17:0] wake_drift;
  logic signed [34:0] wake_product;
  logic signed [21:0] wake_step;
  logic [8:0]         wake_reciprocal;
  logic signed [28:0] wake_mean_product;
  logic signed [36:0] expected_product;
  logic signed [17:0] expected;
  logic signed [51:0] correction_product;
  logic signed [22:0] fine_corrected;
  logic [24:0]        word_now;
  logic [24:0]        word_rounded;

  assign word_now     = word - spread_offset;
  assign word_rounded = word_now + 25'(1 << (FRAC_BITS - 1));

  always_comb begin
    case (wake_valid)
      3'd1:    wake_reciprocal = 9'd256;
      3'd2:    wake_reciprocal = 9'd128;
      3'd3:    wake_reciprocal = 9'd85;
      default: wake_reciprocal = 9'd64;
    endcase
  end

  assign wake_mean_product  = wake_sum * $signed({1'b0, wake_reciprocal});
  assign expected_product   = $signed({1'b0, k_gain}) * wake_fraction;
  assign expected           = 18'(expected_product >>> FRAC_BITS);
  assign correction_product = wake_product * $signed({1'b0, g_inv});
  assign fine_corrected     = $signed({14'b0, fine_center}) - 23'(wake_step);

  // sequence
  logic [10:0] step;
  logic [2:0]  phase;
  logic [2:0]  bit_index;
  logic [4:0]  band_decided;
  logic [4:0]  band_trial;
  logic        slow_end;
  logic [11:0] deadline;
  logic        deadline_active;
  logic [4:0]  gear_count;
  logic        valid_code;

  assign band_trial = band_decided | (5'd1 << bit_index);
  assign valid_code = (code != 6'd0) && (code != 6'(CODE_MAX));
  assign gear       = gear_count != '0;
  assign pull_in    = gear_count > 5'(GEAR_CYCLES);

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
      offset_down     <= 1'b0;
      sum_offset      <= '0;
      sum_nominal     <= '0;
      wake_integer    <= 5'(BAND_START);
      wake_fraction   <= '0;
      wake_sum        <= '0;
      wake_first      <= '0;
      wake_first_valid <= 1'b0;
      wake_valid      <= '0;
      wake_slot       <= '0;
      wake_mean       <= '0;
      wake_drift      <= '0;
      wake_product    <= '0;
      wake_step       <= '0;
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
      step            <= step + 1'b1;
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
                count_first <= count;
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
              default: if (divide_valid) begin
                fine_center <= (fine_interpolated > 16'(FINE_UNITS)) ? 9'(FINE_UNITS) : fine_interpolated[8:0];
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
            if (standby) begin
              state       <= S_SLEEP;
              step        <= '0;
              freeze      <= 1'b1;
              div_hold    <= 1'b1;
              lock_arm    <= 1'b0;
              k_track     <= 1'b0;
              spread_hold <= 1'b1;
              gear_count  <= '0;
              deadline_active <= 1'b0;
            end
          end

          // integrator frozen and divider held before the ring stops
          S_SLEEP: begin
            if (step == 11'(SLEEP_CYCLES - 1)) begin
              state         <= S_STANDBY;
              dco_en        <= 1'b0;
              wake_integer  <= (word_rounded[24:FRAC_BITS] < 5'(COUNT_MODULUS)) ? 5'(COUNT_MODULUS)
                                                                             : word_rounded[24:FRAC_BITS];
              wake_fraction <= $signed({1'b0, word_rounded[24:FRAC_BITS], 20'b0}) - $signed({1'b0, word_now});
            end
          end

          // ring stopped; the integer word and r = 0 are set up for the wake
          S_STANDBY: begin
            core_word   <= {wake_integer, 20'b0};
            wake_mode   <= 1'b1;
            dither_core <= 1'b0;
            if (!standby) begin
              state           <= S_WAKE;
              phase           <= 3'd0;
              step            <= '0;
              dco_en          <= 1'b1;
              deadline        <= 12'(WAKE_LIMIT - 1);
              deadline_active <= 1'b1;
            end
          end

          // four restarts at the integer word, one correction through G, then the loop closes
          S_WAKE: begin
            case (phase)
              3'd0: begin
                if (ckr_alive) begin
                  phase <= 3'd1;
                  step  <= '0;
                end else if (step == 11'(START_LIMIT - 1)) begin
                  state   <= S_CAL_ERR;
                  cal_err <= 1'b1;
                  timeout <= 1'b1;
                end
              end
              3'd1: if (step == 11'(WAKE_SETTLE - 1)) begin
                phase      <= 3'd2;
                step       <= '0;
                div_hold         <= 1'b0;
                wake_slot        <= '0;
                wake_sum         <= '0;
                wake_valid       <= '0;
                wake_first_valid <= 1'b0;
              end
              // the divider is released every 5 cycles, three times. the third and fourth conversions
              // after a release come from fb edges one division apart, and the ring's phase at the
              // release enters both alike, so their difference is one cycle of drift alone. the pair
              // is read 5 and 6 cycles after the release, and the divider is held again in between.
              3'd2: begin
                wake_slot <= (wake_slot == 3'(WAKE_PERIOD - 1)) ? '0 : wake_slot + 1'b1;
                div_hold  <= (step >= 11'(WAKE_LAST_HOLD)) || (wake_slot == 3'(WAKE_PERIOD - 2));
                if (wake_slot == 3'(WAKE_PERIOD - 1)) begin
                  wake_first       <= e;
                  wake_first_valid <= valid_code;
                end
                if (step != '0 && wake_slot == '0 && wake_first_valid && valid_code) begin
                  wake_sum   <= wake_sum + 19'(e) - 19'(wake_first);
                  wake_valid <= wake_valid + 1'b1;
                end
                if (step == 11'(WAKE_LAST_READ)) phase <= 3'd3;
              end
              3'd3: begin
                wake_mean <= 18'(wake_mean_product >>> 8);
                phase     <= 3'd4;
              end
              3'd4: begin
                wake_drift <= wake_mean - expected;
                phase      <= 3'd5;
              end
              3'd5: begin
                wake_product <= wake_drift * $signed({1'b0, k_inv});
                phase        <= 3'd6;
              end
              3'd6: phase <= 3'd7;
              default: begin
                if (wake_valid != '0) begin
                  if (fine_corrected < 23'sd0)                    fine_center <= 9'd0;
                  else if (fine_corrected > 23'sd0 + FINE_UNITS)  fine_center <= 9'(FINE_UNITS);
                  else                                            fine_center <= fine_corrected[8:0];
                end
                state       <= S_RUN;
                core_word   <= word;
                wake_mode   <= 1'b0;
                dither_core <= dither_en;
                freeze      <= 1'b0;
                div_hold    <= 1'b0;
                // 8 cycles of proportional pull-in, then 16 at doubled gains. the restart leaves up to half a
                // dco period of phase error, which the integrator would otherwise take up and unwind slowly.
                gear_count  <= 5'(GEAR_CYCLES + PULL_CYCLES);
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

      // rounded correction, computed one cycle ahead of its use
      wake_step <= 22'((correction_product + 52'sd1073741824) >>> 31);
    end
  end

endmodule
