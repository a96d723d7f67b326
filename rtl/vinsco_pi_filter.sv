`timescale 1ps/1fs

module vinsco_pi_filter #(
  parameter logic signed [36:0] INTEG_RESET = '0
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic signed [20:0] phi,
  input  logic [15:0]        kp,
  input  logic [15:0]        ki,
  input  logic               loop_en,
  input  logic               hold,
  output logic signed [36:0] integ,
  output logic signed [37:0] tune
);

  localparam int INTEG_WIDTH = 37;
  localparam logic signed [38:0] INTEG_MAX = (39'sd1 <<< (INTEG_WIDTH - 1)) - 39'sd1;
  localparam logic signed [38:0] INTEG_MIN = -(39'sd1 <<< (INTEG_WIDTH - 1));

  logic signed [38:0] phi_wide;
  logic signed [38:0] ki_phi;
  logic signed [38:0] kp_phi;
  logic signed [38:0] sum;
  logic signed [36:0] integ_next;
  logic signed [38:0] tune_wide;

  assign phi_wide = phi;
  assign ki_phi   = phi_wide * $signed({23'b0, ki});
  assign kp_phi   = phi_wide * $signed({23'b0, kp});
  assign sum      = integ + ki_phi;

  // integrator
  // an open loop keeps the reset value, so a preset survives the ckr edges before the loop closes
  assign integ_next = !loop_en         ? INTEG_RESET :
                      hold             ? integ :
                      sum > INTEG_MAX  ? INTEG_MAX[INTEG_WIDTH-1:0] :
                      sum < INTEG_MIN  ? INTEG_MIN[INTEG_WIDTH-1:0] :
                                         sum[INTEG_WIDTH-1:0];

  // the proportional term adds to the updated integrator, so a new error acts in the same cycle
  assign tune_wide = integ_next + kp_phi;
  assign tune      = tune_wide[37:0];

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) integ <= INTEG_RESET;
    else        integ <= integ_next;
  end

endmodule
