`timescale 1ps/1fs

module vinsco_pi_filter #(
  parameter logic signed [36:0] INTEG_RESET = '0
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic signed [15:0] e,
  input  logic [27:0]        ci,
  input  logic [28:0]        cs,
  input  logic               loop_en,
  input  logic               hold,
  input  logic               load,
  input  logic signed [23:0] load_step,
  output logic signed [36:0] integ,
  output logic signed [45:0] steer
);

  // integ is Q9.27 fine codes and saturates at +-512 codes; ci e and cs e land in Q.27
  localparam int INTEG_WIDTH = 37;
  localparam logic signed [45:0] INTEG_MAX = (46'sd1 <<< (INTEG_WIDTH - 1)) - 46'sd1;
  localparam logic signed [45:0] INTEG_MIN = -(46'sd1 <<< (INTEG_WIDTH - 1));

  logic signed [44:0] ci_e;
  logic signed [45:0] cs_e;
  logic signed [45:0] sum;
  logic signed [36:0] integ_next;
  logic signed [37:0] loaded;
  logic               unit_error;
  logic               blank;
  logic               kick_negative;
  logic [1:0]         kick_age;
  logic               at_rest;

  assign ci_e = e * $signed({1'b0, ci});
  assign cs_e = e * $signed({1'b0, cs});
  assign sum  = integ + ci_e;

  // integrator
  // an open loop keeps the reset value, so a preset survives the ckr edges before the loop closes.
  // a held integrator can take a step of the fine code (Q4.19, up raises the code) in one edge, which
  // the wake uses to hand the loop its measured remainder with its fraction.
  assign loaded     = 38'(integ) - (38'(load_step) <<< 8);
  assign integ_next = !loop_en         ? INTEG_RESET :
                      hold && load     ? ((loaded > 38'(INTEG_MAX)) ? INTEG_MAX[INTEG_WIDTH-1:0] :
                                          (loaded < 38'(INTEG_MIN)) ? INTEG_MIN[INTEG_WIDTH-1:0] :
                                                                      loaded[INTEG_WIDTH-1:0]) :
                      hold             ? integ :
                      sum > INTEG_MAX  ? INTEG_MAX[INTEG_WIDTH-1:0] :
                      sum < INTEG_MIN  ? INTEG_MIN[INTEG_WIDTH-1:0] :
                                         sum[INTEG_WIDTH-1:0];

  // repeat blanking. a kick sent as the loop leaves rest reaches the phase three conversions later
  // (two edges of loop delay and the ring's own integration). a one-lsb error of its sign in the next
  // two edges was converted before it arrived, so it keeps its integral step and loses its kick. at a
  // whole word the loop rests inside a TDC step, and each crossing of its edge gave three kicks of
  // (KP + KI) lsb, about 0.35 lsb in all, where one brings the phase back; at ss that put 16-cycle
  // windows over 130 ppm (design review Z4). errors over one lsb are never blanked, and at a
  // fractional word e is a whole lsb only where K r happens to land on one.
  assign unit_error = (e == 16'sd256) || (e == -16'sd256);
  assign blank      = unit_error && (e[15] == kick_negative) && (kick_age != 2'd0);

  // cs = ci + kp, so the steer from the integrator before its update is the updated integrator plus
  // the proportional term, with a single product in the path; a blanked error takes the integrator's
  // own sum, integ + ci e, so the blanking adds a select and no adder
  assign steer = hold  ? 46'(integ) :
                 blank ? sum :
                         integ + cs_e;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) integ <= INTEG_RESET;
    else        integ <= integ_next;
  end

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      kick_negative <= 1'b0;
      kick_age      <= '0;
    end else if (!loop_en) begin
      kick_age      <= '0;
    end else if (!hold && unit_error && !blank && at_rest) begin
      kick_negative <= e[15];
      kick_age      <= 2'd2;
    end else if (kick_age != 2'd0) begin
      kick_age      <= kick_age - 2'd1;
    end
  end

  // only a kick that leaves rest (e 0 at the edge before) blanks its repeats, so an error that stays
  // at one lsb while the ring drifts, as after a wake, keeps its full proportional gain
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) at_rest <= 1'b0;
    else        at_rest <= (e == '0);
  end

endmodule
