`timescale 1ps/1fs

// Loop logic and behavioural plant as one d_cosim instance: ref, done and q come in from the
// transistor refrx and TDC, fb goes out to the TDC's stop input. The divider starts preset and
// running, so the logic's restart output is left unconnected here.
module settle_top (
  input  logic [31:0] q_high,
  input  logic [31:0] q_low,
  input  logic [1:0]  clocks_in,
  output logic [0:0]  dout
);
  `include "plant.vh"

  logic ref_clk, done, rst_n, loop_en;
  logic [63:0] q;
  // d_cosim maps each port of up to 32 bits in order, first net to the top bit, and garbles wider ones
  assign q = {q_high, q_low};
  assign {ref_clk, done} = clocks_in;

  logic fb, ckr, dco;
  logic [255:0] fine;
  logic [4:0] band, modulus;
  logic [5:0] code;
  logic [3:0] p;
  logic ext, div_rst;
  logic signed [15:0] error;
  logic [8:0] fine_code;
  logic signed [36:0] integ;
  logic [20:0] residue;

  // fb leaves inverted, into the divider's output stage on the analog side
  assign dout[0] = ~fb;

  // the loop closes once the first conversion has been captured
  initial begin
    rst_n = 1'b0;
    loop_en = 1'b0;
    fork
      #(RESET_RELEASE_PS) rst_n = 1'b1;
      #(CLOSE_PS) loop_en = 1'b1;
    join
  end

  vinsco_loop #(.FCW_RESET(FCW), .INTEG_RESET(INTEG_RESET)) logic_core (
    .ref_clk(ref_clk), .ckr(ckr), .done(done), .fb(fb), .rst_n(rst_n), .q(q),
    .fcw(FCW), .setpoint(SETPOINT), .k_gain(K_GAIN), .k_inv(K_INV),
    .kp(KP), .ki(KI), .g_inv(G_INV), .fine_center(FINE_CENTER), .band_in(BAND),
    .loop_en(loop_en), .dither_en(DITHER), .div_hold(1'b0), .freeze(1'b0),
    .slew(1'b0), .align_request(1'b0), .shift_in(5'sd0), .integ_load(1'b0), .integ_step(24'sd0),
    .fine(fine), .band(band), .p(p), .ext(ext), .div_rst(div_rst),
    .code(code), .code_moves(), .e(error), .fine_code(fine_code), .modulus(modulus), .integ(integ), .r(residue)
  );

  settle_plant plant (
    .ref_clk(ref_clk), .band(band), .fine_code(fine_code), .p(p), .ext(ext), .div_rst(1'b0),
    .fb(fb), .ckr(ckr), .dco(dco)
  );

  // cycle log
  integer log_file;
  initial log_file = $fopen("logic.log", "w");

  always @(posedge ckr)
    $fwrite(log_file, "ckr %0.3f code %0d e %0d r %0d fine %0d modulus %0d integ %0d\n",
            $realtime, code, error, residue, fine_code, modulus, integ);
  always @(posedge ckr) $fflush(log_file);

  always @(posedge ref_clk)
    $fwrite(log_file, "ref %0.3f edges %0d last %0.3f period %0.4f\n",
            $realtime, plant.edges, plant.last_edge_ps, plant.tuned_period(band, fine_code));

  always @(posedge fb)
    $fwrite(log_file, "fb %0.3f\n", $realtime);

  always @(posedge done)
    $fwrite(log_file, "done %0.3f q %h\n", $realtime, q);
endmodule
