`timescale 1ps/1fs

module vinsco_pi_filter #(
  parameter logic signed [36:0] INTEG_RESET = '0
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic signed [14:0] e,
  input  logic [27:0]        ci,
  input  logic [28:0]        cs,
  input  logic               loop_en,
  input  logic               hold,
  output logic signed [36:0] integ,
  output logic signed [44:0] steer
);

  // integ is Q9.27 fine codes and saturates at +-512 codes; ci e and cs e land in Q.27
  localparam int INTEG_WIDTH = 37;
  localparam logic signed [44:0] INTEG_MAX = (45'sd1 <<< (INTEG_WIDTH - 1)) - 45'sd1;
  localparam logic signed [44:0] INTEG_MIN = -(45'sd1 <<< (INTEG_WIDTH - 1));

  logic signed [43:0] ci_e;
  logic signed [44:0] cs_e;
  logic signed [44:0] sum;
  logic signed [36:0] integ_next;

  assign ci_e = e * $signed({1'b0, ci});
  assign cs_e = e * $signed({1'b0, cs});
  assign sum  = integ + ci_e;

  // integrator
  // an open loop keeps the reset value, so a preset survives the ckr edges before the loop closes
  assign integ_next = !loop_en         ? INTEG_RESET :
                      hold             ? integ :
                      sum > INTEG_MAX  ? INTEG_MAX[INTEG_WIDTH-1:0] :
                      sum < INTEG_MIN  ? INTEG_MIN[INTEG_WIDTH-1:0] :
                                         sum[INTEG_WIDTH-1:0];

  // cs = ci + kp, so the steer from the integrator before its update is the updated integrator plus
  // the proportional term, with a single product in the path
  assign steer = hold ? 45'(integ) : integ + cs_e;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) integ <= INTEG_RESET;
    else        integ <= integ_next;
  end

endmodule
