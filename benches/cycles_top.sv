`timescale 1ps/1fs

// Loop logic of the transistor cycles run, with the run's presets: ring enable, the divider's
// release time and the moment the loop closes all come from cycles.vh. d_cosim hangs or fails
// with an output vector that is not a multiple of 32 bits or is wider than 192, so the deck runs
// five copies of this module, each driving one 64-bit slice of the outputs.
module cycles_top #(parameter int SLICE = 0) (
  input  logic [35:0] din,
  output logic [63:0] dout
);
  `include "cycles.vh"

  logic ref_clk, ckr, fb, done;
  logic [31:0] q;
  assign {ref_clk, ckr, fb, done, q} = din;

  logic rst_n, en, divider_rst, loop_en;
  logic [255:0] fine;
  logic [4:0] band, code, modulus;
  logic [3:0] p;
  logic ext, div_rst;
  logic signed [14:0] error;
  logic [8:0] fine_code;
  logic signed [36:0] integ;

  logic [319:0] outputs;
  assign outputs = {52'd0, en, divider_rst, band, p, ext, fine};
  assign dout = outputs[SLICE * 64 +: 64];

  initial begin
    rst_n = 1'b0;
    en = 1'b0;
    divider_rst = 1'b1;
    loop_en = 1'b0;
    fork
      #(RESET_RELEASE_PS) rst_n = 1'b1;
      #(ENABLE_PS) en = 1'b1;
      #(RELEASE_PS) divider_rst = 1'b0;
      #(CLOSE_PS) loop_en = 1'b1;
    join
  end

  vinsco_loop logic_core (
    .ckr(ckr), .done(done), .fb(fb), .rst_n(rst_n), .q(q),
    .fcw(FCW), .setpoint(SETPOINT), .k_gain(K_GAIN), .k_inv(K_INV),
    .kp(KP), .ki(KI), .g_inv(G_INV), .fine_center(FINE_CENTER), .band_in(BAND),
    .loop_en(loop_en), .dither_en(DITHER), .div_hold(1'b0),
    .fine(fine), .band(band), .p(p), .ext(ext), .div_rst(div_rst),
    .code(code), .e(error), .fine_code(fine_code), .modulus(modulus), .integ(integ)
  );

  // cycle log
  integer log_file;
  initial if (SLICE == 0) log_file = $fopen("logic.log", "w");

  always @(posedge ckr) if (SLICE == 0) begin
    $fwrite(log_file, "ckr %0.3f code %0d e %0d fine %0d modulus %0d integ %0d loop %0d\n",
            $realtime, code, error, fine_code, modulus, integ, loop_en);
    $fflush(log_file);
  end

  // the modulus register loads on this edge, so read it just after
  always @(negedge fb)
    if (SLICE == 0) #1 $fwrite(log_file, "fbfall %0.3f p %0d ext %0d\n", $realtime, p, ext);
endmodule
