`timescale 1ps/1fs

module vinsco_accumulator #(
  parameter int FRAC_BITS = 20
) (
  input  logic                 ckr,
  input  logic                 rst_n,
  input  logic [FRAC_BITS+4:0] fcw,
  input  logic                 dither_en,
  input  logic signed [20:0]   shift,
  output logic [4:0]           modulus,
  output logic [4:0]           modulus_next,
  output logic [FRAC_BITS:0]   residue
);

  localparam int MODULUS_MIN   = 8;
  localparam int MODULUS_MAX   = 31;
  localparam int MODULUS_RESET = 16;

  // the modulus chosen at edge m-3 is loaded on the next fb fall and taken by the divider at the
  // following division boundary, so it sets the division that ends at ref edge m-1, whose conversion
  // is processed at edge m. the residue therefore comes from the accumulator three updates back.
  // the phase error registers k r as the last stage, so residue leaves here one edge early.
  localparam int RESIDUE_DELAY = 3;

  localparam int LFSR_BITS = 23;
  localparam int LFSR_TAP  = 18;

  logic [FRAC_BITS-1:0] acc;
  logic [FRAC_BITS-1:0] history [RESIDUE_DELAY-1];
  logic [LFSR_BITS-1:0] lfsr;
  logic                 dither_held;
  logic                 dither;
  logic signed [FRAC_BITS+6:0] sum;
  logic signed [7:0]           target;

  assign acc     = history[0];
  // the enable arrives on the falling ref edge and is taken a cycle late, which keeps it out of the
  // carry chain's half cycle. a whole word has no fraction to spread, and there the dither's mean of
  // half an lsb would walk the residue, and with it the phase error's rounded offset, across a whole
  // TDC step now and then (design review Z4), so the dither is off there.
  assign dither  = dither_held & lfsr[0] & (fcw[FRAC_BITS-1:0] != '0);
  // shift (dco periods, Q4.16) moves the reference phase once after a restart. its whole periods
  // reach the modulus through the carry, its fraction stays in the accumulator.
  assign sum     = $signed({7'b0, acc}) + $signed({7'b0, fcw[FRAC_BITS-1:0]}) + $signed({26'b0, dither})
                   - ($signed(shift) <<< (FRAC_BITS - 16));
  assign target  = $signed({3'b0, fcw[FRAC_BITS+4:FRAC_BITS]}) + $signed(sum[FRAC_BITS+6:FRAC_BITS]);
  assign residue = (FRAC_BITS+1)'(1 << FRAC_BITS) - {1'b0, history[RESIDUE_DELAY-2]};

  // the modulus that the next edge loads, for the modulus register's table of moved moduli
  assign modulus_next = (target < 8'sd0 + MODULUS_MIN) ? 5'(MODULUS_MIN) :
                        (target > 8'sd0 + MODULUS_MAX) ? 5'(MODULUS_MAX) : target[4:0];

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < RESIDUE_DELAY - 1; k++) history[k] <= '0;
      lfsr        <= LFSR_BITS'(1);
      dither_held <= 1'b0;
      modulus     <= 5'(MODULUS_RESET);
    end else begin
      history[0] <= sum[FRAC_BITS-1:0];
      for (int k = 1; k < RESIDUE_DELAY - 1; k++) history[k] <= history[k-1];

      dither_held <= dither_en;

      // x^23 + x^18 + 1
      lfsr <= {lfsr[0] ^ lfsr[LFSR_TAP], lfsr[LFSR_BITS-1:1]};

      modulus <= modulus_next;
    end
  end

endmodule
