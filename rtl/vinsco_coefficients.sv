`timescale 1ps/1fs

module vinsco_coefficients (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic [15:0] k_inv,
  input  logic [15:0] g_inv,
  input  logic [15:0] kp,
  input  logic [15:0] ki,
  output logic [27:0] ci,
  output logic [28:0] cs
);

  // k_inv (Q0.16) times g_inv (Q9.7) is norm in Q9.23, so a gain in Q0.16 times norm is Q.39,
  // rounded here to Q.19: ci = KI/(K G) in Q9.19 and cs = (KP + KI)/(K G) in Q10.19, both in fine
  // codes a tdc lsb. one product a stage, so an input reaches the filter two edges later.
  localparam int SHIFT = 20;

  logic [23:0] norm_low;
  logic [23:0] norm_high;
  logic [31:0] norm;
  logic [16:0] gain_sum;
  logic [15:0] gain_integral;
  logic [47:0] ci_product;
  logic [48:0] cs_product;

  // g_inv arrives on the falling ref edge, so its product with k_inv is split over its two bytes to
  // fit the half cycle, and the halves are summed in the next stage
  assign norm       = {norm_high, 8'b0} + {8'b0, norm_low};
  assign ci_product = gain_integral * norm;
  assign cs_product = gain_sum * norm;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      norm_low      <= '0;
      norm_high     <= '0;
      gain_sum      <= '0;
      gain_integral <= '0;
      ci            <= '0;
      cs            <= '0;
    end else begin
      norm_low      <= k_inv * g_inv[7:0];
      norm_high     <= k_inv * g_inv[15:8];
      gain_sum      <= kp + ki;
      gain_integral <= ki;
      ci            <= 28'((ci_product + 48'(1 << (SHIFT - 1))) >> SHIFT);
      cs            <= 29'((cs_product + 49'(1 << (SHIFT - 1))) >> SHIFT);
    end
  end

endmodule
