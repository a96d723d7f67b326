`timescale 1ps/1fs

module vinsco_lock_detect (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               arm,
  input  logic [5:0]         code,
  input  logic signed [15:0] e,
  input  logic [13:0]        k_gain,
  input  logic [24:0]        fcw,
  output logic               locked,
  output logic               lost
);

  localparam int WINDOW_CYCLES    = 16;
  localparam int SATURATED_CYCLES = 4;
  localparam int WIDE_CYCLES      = 16;
  localparam int LOCK_LIMIT       = 2 << 8;
  localparam int CODE_MAX         = 63;
  // the history holds e in sixteenths of an LSB, e[9:4]: e floored, and exact for |e| under 2 LSB, since
  // an e of 2 LSB or more fails its windows on phase alone. The drift of two floored e is within a
  // sixteenth of theirs, 5 to 10 ppm over the product's corners.
  localparam int HISTORY_WIDTH    = 6;
  localparam int HISTORY_BITS     = WINDOW_CYCLES * HISTORY_WIDTH;
  // 0.0256 in Q.12, 0.14% high; the threshold is at most 52 sixteenths (N and K at their tops)
  localparam int THRESHOLD_COEF   = 105;

  logic [15:0]              magnitude;
  logic                     settled;
  logic                     saturated;
  logic                     wide;
  logic [4:0]               settled_count;
  logic [2:0]               saturated_count;
  logic [4:0]               wide_count;
  logic                     lose;
  logic [HISTORY_WIDTH-1:0] sample;
  logic [HISTORY_WIDTH-1:0] oldest;
  logic [HISTORY_BITS-1:0]  history;
  logic signed [HISTORY_WIDTH:0] drift;
  logic [HISTORY_WIDTH:0]   drift_magnitude;
  logic [12:0]              word_held;
  logic [13:0]              k_held;
  logic [26:0]              nk_full;
  logic [18:0]              nk;
  logic [25:0]              scaled;
  logic [HISTORY_WIDTH-1:0] threshold;
  logic                     in_window;

  assign magnitude = e[15] ? 16'(-e) : 16'(e);
  assign saturated = (code == 6'd0) || (code == 6'(CODE_MAX));
  assign settled   = (magnitude < 16'(LOCK_LIMIT)) && !saturated;
  // |e| > (64 - K) / 4, both sides times four, in Q.8
  assign wide      = {magnitude, 2'b00} > (18'(64 << 8) - 18'(k_gain));

  assign lose = (saturated && saturated_count == 3'(SATURATED_CYCLES - 1)) ||
                (wide && wide_count == 5'(WIDE_CYCLES - 1));

  // frequency threshold
  // 100 ppm over the window's 16 reference cycles of 4 ns is 6.4 ps of fb phase, and one LSB is
  // Tdco/K = 4 ns/(N K), so the phase error may move by 0.0016 N K LSB, 0.0256 N K sixteenths, from
  // the window's first edge to its last (0.6 to 1.2 LSB over the product's corners). N K is taken from
  // the word's top 13 bits (N in Q5.8) and K, each registered first, since the word reaches ckr from
  // the falling reference edge, then N K, then the threshold, floored to a sixteenth: no product lies
  // on the per-cycle path, and the threshold follows a new word or K three edges late (K moves slowly,
  // and the spread moves the word by 0.5% in 3968 cycles).
  assign nk_full = word_held * k_held;
  assign scaled  = nk * 26'(THRESHOLD_COEF);

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      word_held <= '0;
      k_held    <= '0;
      nk        <= '0;
      threshold <= '0;
    end else begin
      word_held <= fcw[24:12];
      k_held    <= k_gain;
      nk        <= nk_full[26:8];
      threshold <= scaled[25:20];
    end
  end

  // phase history, e[n-1] in the lowest entry and e[n-16] in the highest; the window is the 17 edges
  // from e[n-16] to the current e[n], 16 reference cycles, as the specification's relock window
  assign sample          = e[9:4];
  assign oldest          = history[HISTORY_BITS-1 -: HISTORY_WIDTH];
  assign drift           = $signed({sample[HISTORY_WIDTH-1], sample}) - $signed({oldest[HISTORY_WIDTH-1], oldest});
  assign drift_magnitude = drift[HISTORY_WIDTH] ? -drift : drift;
  // the 16 edges before this one and this one all settled, and the phase moved within the threshold
  assign in_window       = settled && settled_count == 5'(WINDOW_CYCLES) &&
                           drift_magnitude <= {1'b0, threshold};

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) history <= '0;
    else        history <= {history[HISTORY_BITS-HISTORY_WIDTH-1:0], sample};
  end

  // lost pulses for one cycle when a held lock is lost
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      settled_count   <= '0;
      saturated_count <= '0;
      wide_count      <= '0;
      locked          <= 1'b0;
      lost            <= 1'b0;
    end else if (!arm) begin
      settled_count   <= '0;
      saturated_count <= '0;
      wide_count      <= '0;
      locked          <= 1'b0;
      lost            <= 1'b0;
    end else begin
      settled_count   <= (!settled || lose) ? '0 :
                         (settled_count == 5'(WINDOW_CYCLES)) ? settled_count : settled_count + 1'b1;
      saturated_count <= !saturated ? '0 : lose ? '0 : saturated_count + 1'b1;
      wide_count      <= !wide ? '0 : lose ? '0 : wide_count + 1'b1;
      lost            <= locked && lose;
      if (lose)           locked <= 1'b0;
      else if (in_window) locked <= 1'b1;
    end
  end

endmodule
