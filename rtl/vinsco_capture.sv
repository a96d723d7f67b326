`timescale 1ps/1fs

module vinsco_capture (
  input  logic        done,
  input  logic        rst_n,
  input  logic [63:0] q,
  input  logic signed [7:0] moves,
  output logic [63:0] word,
  output logic signed [7:0] word_moves
);

  // the wake's moves inside the converted fb edge travel with its word
  always_ff @(posedge done or negedge rst_n) begin
    if (!rst_n) begin
      word       <= '0;
      word_moves <= '0;
    end else begin
      word       <= q;
      word_moves <= moves;
    end
  end

endmodule
