`timescale 1ps/1fs

module vinsco_phase_error (
  input  logic                ckr,
  input  logic                rst_n,
  input  logic [5:0]          code,
  input  logic [13:0]         setpoint,
  input  logic [13:0]         k_gain,
  input  logic [20:0]         residue,
  input  logic                whole_word,
  output logic signed [15:0]  e
);

  localparam int RESIDUE_FRAC = 20;

  logic [34:0] kr_product;
  logic [13:0] kr;
  logic [14:0] offset_exact;
  logic [14:0] offset;

  // k r for the next edge
  assign kr_product = k_gain * residue;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) kr <= '0;
    else        kr <= 14'((kr_product + 35'(1 << (RESIDUE_FRAC - 1))) >> RESIDUE_FRAC);
  end

  // e in Q7.8 lsb; the offset comes from registers alone, ahead of done. at a whole word the
  // accumulator stands still (its dither is off there), so K r does too, and the offset is rounded to
  // a whole lsb: the loop then rests in the middle of a TDC step instead of toggling between two codes
  // at a duty set by whatever residue the accumulator holds, which at ss put 16-cycle windows up to
  // 141 ppm (design review Z4). a fractional word keeps the exact offset, since there K r moves each
  // edge and cancels the residue's swing.
  assign offset_exact = setpoint + kr;
  assign offset       = whole_word ? ((offset_exact + 15'd128) & 15'h7f00) : offset_exact;
  assign e            = $signed({2'b00, code, 8'b0}) - $signed({1'b0, offset});

endmodule
