`timescale 1ps/1fs

module vinsco_dco_code #(
  parameter int FINE_RESET = 128
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic signed [37:0] tune,
  input  logic [15:0]        g_inv,
  input  logic [8:0]         fine_center,
  input  logic               loop_en,
  input  logic               dither_en,
  output logic [8:0]         fine_code,
  output logic [255:0]       fine
);

  localparam int FINE_UNITS  = 256;
  localparam int TUNE_DROP   = 16;
  localparam int STEER_SHIFT = 23;
  localparam int SD_FRAC     = 10;
  localparam int SD_SHIFT    = STEER_SHIFT - SD_FRAC;

  logic signed [21:0] tune_coarse;
  logic signed [38:0] steer_product;
  logic signed [38:0] steer;
  logic signed [38:0] steer_fraction;
  logic signed [39:0] dithered;
  logic signed [38:0] target;
  logic [SD_FRAC-1:0] residual;
  logic [SD_FRAC-1:0] residual_next;
  logic               sigma_delta;
  logic [8:0]         fine_code_next;
  logic [255:0]       fine_next;

  // the low 16 fraction bits of tune are dropped before the gain multiply. they are worth under
  // 0.01 unit at the largest g_inv.
  assign tune_coarse   = tune[37:TUNE_DROP];
  assign steer_product = tune_coarse * $signed({1'b0, g_inv});
  assign steer         = (steer_product + (39'sd1 <<< (STEER_SHIFT - 1))) >>> STEER_SHIFT;

  // first-order sigma-delta on the steer's fraction. the error feedback is the low SD_FRAC bits
  // of the dithered sum, so the mean code follows the fraction and a clamped code cannot wind it up.
  assign sigma_delta    = loop_en & dither_en;
  assign steer_fraction = (steer_product + (39'sd1 <<< (SD_SHIFT - 1))) >>> SD_SHIFT;
  assign dithered       = $signed({21'b0, fine_center, SD_FRAC'(0)}) - 40'(steer_fraction)
                          + $signed({30'b0, residual});
  assign residual_next  = sigma_delta ? dithered[SD_FRAC-1:0] : '0;

  assign target = !loop_en    ? $signed({30'b0, fine_center}) :
                  sigma_delta ? 39'(dithered >>> SD_FRAC) :
                                $signed({30'b0, fine_center}) - steer;

  assign fine_code_next = target < 0         ? 9'd0 :
                          target > 39'sd256  ? 9'(FINE_UNITS) :
                                               target[8:0];

  always_comb begin
    for (int i = 0; i < FINE_UNITS; i++) fine_next[i] = (9'(i) < fine_code_next);
  end

  // the thermometer itself is registered to keep decoder glitches off the capacitor bank
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      fine_code <= 9'(FINE_RESET);
      fine      <= ~({FINE_UNITS{1'b1}} << FINE_RESET);
      residual  <= '0;
    end else begin
      fine_code <= fine_code_next;
      fine      <= fine_next;
      residual  <= residual_next;
    end
  end

endmodule
