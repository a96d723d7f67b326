`timescale 1ps/1fs

module vinsco_encoder (
  input  logic [63:0] word,
  output logic [5:0]  code
);

  localparam int CODE_MAX = 63;

  logic [6:0] ones;
  logic       reversed;

  // ones count
  // counting every comparator that fired gives the right code whatever the order of the
  // thresholds, so bubbles at the row wraps of the vernier plane need no filter
  always_comb begin
    ones = '0;
    for (int i = 0; i < 64; i++) ones += 7'(word[i]);
  end

  // no time difference sets the top comparators while the bottom two stay clear. such a word
  // reads 0, a saturated code, so the integrator holds instead of taking a mid-range count.
  assign reversed = (word[1:0] == 2'b00) && (word[63:62] == 2'b11);

  assign code = reversed ? 6'd0 :
                (ones > 7'(CODE_MAX)) ? 6'(CODE_MAX) : ones[5:0];

endmodule
