`timescale 1ps/1fs

module vinsco_dco_code #(
  parameter int FINE_RESET = 128
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic signed [45:0] steer,
  input  logic [8:0]         fine_center,
  input  logic               loop_en,
  input  logic               dither_en,
  output logic [8:0]         fine_code,
  output logic [255:0]       fine
);

  localparam int FINE_UNITS  = 256;
  localparam int STEER_FRAC  = 27;
  localparam int SD_FRAC     = 10;
  localparam int SD_SHIFT    = STEER_FRAC - SD_FRAC;

  logic signed [47:0] dithered;
  logic signed [47:0] rounded;
  logic signed [47:0] target;
  logic [SD_FRAC-1:0] residual;
  logic [SD_FRAC-1:0] residual_next;
  logic               sigma_delta;
  logic [8:0]         fine_code_next;
  logic [255:0]       fine_next;

  // first-order sigma-delta on the steer's fraction. the error feedback is the low SD_FRAC bits
  // above the dropped ones, so the mean code follows the fraction and a clamped code cannot wind it
  // up. the centre, the residual and the rounding constant sit in separate bit fields, so each sum is
  // a single subtraction from the steer.
  assign sigma_delta   = loop_en & dither_en;
  assign dithered      = $signed({2'b0, fine_center, residual, 1'b0, {(SD_SHIFT - 1){1'b1}}}) - 48'(steer);
  assign rounded       = $signed({12'b0, fine_center, 1'b0, {(STEER_FRAC - 1){1'b1}}}) - 48'(steer);
  assign residual_next = sigma_delta ? dithered[STEER_FRAC-1:SD_SHIFT] : '0;

  assign target = !loop_en    ? 48'($signed({1'b0, fine_center})) :
                  sigma_delta ? dithered >>> STEER_FRAC :
                                rounded >>> STEER_FRAC;

  assign fine_code_next = target < 0         ? 9'd0 :
                          target > 48'sd256  ? 9'(FINE_UNITS) :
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
