`timescale 1ps/1fs

// vinsco_loop with its settings as ports, for checking the plant without the sequencer
module loop_top (
  input  logic         ref_clk,
  input  logic         ckr,
  input  logic         done,
  input  logic         fb,
  input  logic [63:0]  q,
  input  logic         rst_n,
  input  logic         loop_en,
  input  logic [24:0]  fcw,
  input  logic [13:0]  setpoint,
  input  logic [13:0]  k_gain,
  input  logic [15:0]  k_inv,
  input  logic [15:0]  kp,
  input  logic [15:0]  ki,
  input  logic [15:0]  g_inv,
  input  logic [8:0]   fine_center,
  input  logic [4:0]   band_in,
  output logic [4:0]   band,
  output logic [255:0] fine,
  output logic         dco_en,
  output logic [3:0]   p,
  output logic         ext,
  output logic         div_rst
);
  logic [5:0] code;
  logic [4:0] modulus;
  logic signed [15:0] e;
  logic [8:0] fine_code;
  logic signed [36:0] integ;

  assign dco_en = rst_n;

  // the divider is held while the loop is open and released with it, as the sequencer does
  vinsco_loop logic_core (
    .ref_clk(ref_clk), .ckr(ckr), .done(done), .fb(fb), .rst_n(rst_n), .q(q),
    .fcw(fcw), .setpoint(setpoint), .k_gain(k_gain), .k_inv(k_inv),
    .kp(kp), .ki(ki), .g_inv(g_inv), .fine_center(fine_center), .band_in(band_in),
    .loop_en(loop_en), .dither_en(1'b1), .div_hold(!loop_en), .freeze(1'b0),
    .slew(1'b0), .align_request(1'b0), .shift_in(5'sd0), .integ_load(1'b0), .integ_step(24'sd0),
    .fine(fine), .band(band), .p(p), .ext(ext), .div_rst(div_rst),
    .code(code), .code_moves(), .e(e), .fine_code(fine_code), .modulus(modulus), .integ(integ), .r()
  );
endmodule
