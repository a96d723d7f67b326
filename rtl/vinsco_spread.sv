`timescale 1ps/1fs

module vinsco_spread (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        hold,
  input  logic [24:0] word,
  output logic [24:0] offset
);

  localparam int PERIOD = 7936;
  localparam int HALF   = PERIOD / 2;
  // 0.5% over HALF cycles in units of 2^-32: 0.005 / 3968 * 2^32 = 5412.005
  localparam int STEP_COEF  = 5412;
  localparam int STEP_SHIFT = 32;

  logic [12:0] phase;
  logic [24:0] word_held;
  logic [37:0] step;
  logic [49:0] depth;
  logic        running;

  assign running = (enable || phase != '0) && !hold;

  // the word arrives on the falling ref edge, so it is registered before its product, and the product
  // after it. the ramp moves by the word of two edges before.
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      word_held <= '0;
      step      <= '0;
    end else begin
      word_held <= word;
      step      <= word_held * 13'(STEP_COEF);
    end
  end

  // the profile runs to the end of its period after the enable falls, so the word returns to
  // nominal along the ramp instead of jumping by up to 0.5%
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      phase <= '0;
      depth <= '0;
    end else if (running) begin
      if (phase == 13'(PERIOD - 1)) begin
        phase <= '0;
        depth <= '0;
      end else begin
        phase <= phase + 1'b1;
        if (phase < 13'(HALF)) depth <= depth + 50'(step);
        else                   depth <= depth - 50'(step);
      end
    end
  end

  assign offset = 25'(depth >> STEP_SHIFT);

endmodule
