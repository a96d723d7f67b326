`timescale 1ps/1fs

module vinsco_gain_k (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               init,
  input  logic               learn,
  input  logic               track,
  input  logic [24:0]        word,
  input  logic [5:0]         code,
  input  logic signed [15:0] e,
  input  logic [20:0]        r,
  output logic [13:0]        k_gain,
  output logic [15:0]        k_inv,
  output logic [13:0]        setpoint
);

  localparam int K_FRAC      = 16;
  localparam int K_INIT      = 32 << K_FRAC;
  localparam int K_MIN       = 8 << K_FRAC;
  localparam int K_MAX       = 60 << K_FRAC;
  // e (Q.8) times r - 1/2 (Q.20) is Q.28; K is Q.16
  localparam int LEARN_SHIFT = 28 - K_FRAC + 1;
  // a quarter of the step after the first 64 learning cycles, which averages the tdc's quantization
  // over more of r's values once K has left its start value
  localparam int SETTLE_SHIFT  = LEARN_SHIFT + 2;
  localparam int COARSE_CYCLES = 64;
  localparam int TRACK_SHIFT = 28 - K_FRAC + 6;
  localparam int CODE_MAX    = 63;
  localparam int FRAC_BITS   = 20;
  localparam int EDGE        = 1 << (FRAC_BITS - 6);

  logic [21:0]        k_value;
  logic signed [21:0] centered;
  logic signed [37:0] correlation;
  logic signed [37:0] step;
  logic signed [38:0] k_next;
  logic [19:0]        fraction;
  logic               off_integer;
  logic               valid_code;
  logic               update;
  logic               divide_busy;
  logic               divide_valid;
  logic [15:0]        quotient;
  logic [6:0]         learn_count;

  // LMS correlation of e against the residue
  assign centered    = $signed({1'b0, r}) - 22'sd524288;
  assign correlation = e * centered;
  assign step        = !learn                            ? correlation >>> TRACK_SHIFT :
                       (learn_count < 7'(COARSE_CYCLES)) ? correlation >>> LEARN_SHIFT :
                                                           correlation >>> SETTLE_SHIFT;
  assign k_next      = $signed({17'b0, k_value}) + 39'(step);

  // after cold start K moves only while r sweeps, that is while the word is over 1/64 from an integer
  assign fraction    = word[FRAC_BITS-1:0];
  assign off_integer = (fraction > 20'(EDGE)) && (fraction < 20'((1 << FRAC_BITS) - EDGE));
  assign valid_code  = (code != 6'd0) && (code != 6'(CODE_MAX));
  assign update      = valid_code && (learn || (track && off_integer));

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)                 learn_count <= '0;
    else if (!learn)            learn_count <= '0;
    else if (learn_count != '1) learn_count <= learn_count + 1'b1;
  end

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)                            k_value <= 22'(K_INIT);
    else if (init)                         k_value <= 22'(K_INIT);
    else if (update) begin
      if (k_next < 39'sd0 + K_MIN)         k_value <= 22'(K_MIN);
      else if (k_next > 39'sd0 + K_MAX)    k_value <= 22'(K_MAX);
      else                                 k_value <= k_next[21:0];
    end
  end

  assign k_gain   = 14'((k_value + 22'(1 << (K_FRAC - 9))) >> (K_FRAC - 8));
  assign setpoint = 14'((15'(64 << 8) - {1'b0, k_gain}) >> 1);

  // 1/K in Q.16, recomputed back to back
  vinsco_divide #(.NUM_BITS(25), .DEN_BITS(14), .QUO_BITS(16)) reciprocal (
    .clk         (ckr),
    .rst_n       (rst_n),
    .start       (!divide_busy),
    .numerator   (25'(1 << 24)),
    .denominator (k_gain),
    .busy        (divide_busy),
    .valid       (divide_valid),
    .quotient    (quotient)
  );

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)            k_inv <= 16'((1 << K_FRAC) / (K_INIT >> K_FRAC));
    else if (divide_valid) k_inv <= quotient;
  end

endmodule
