`timescale 1ps/1fs

// Loop logic of the transistor cycles run, with the run's presets: ring enable, the divider's
// release time and the moment the loop closes all come from cycles.vh. The band and fine code are
// the preset ones from reset, so the ring runs at them before the first ckr. d_cosim garbles a port
// wider than 32 bits, fails with more than eight ports, and libvvp runs one instance a process,
// so only a 64-bit window of the fine bank (from WINDOW_START in cycles.vh) leaves here.
module cycles_top (
  input  logic [31:0] q_high,
  input  logic [31:0] q_low,
  input  logic [3:0]  clocks_in,
  output logic [31:0] fine_high,
  output logic [31:0] fine_low,
  output logic [11:0] control
);
  `include "cycles.vh"

  logic ref_clk, ckr, fb, done;
  logic [63:0] q;
  assign q = {q_high, q_low};
  assign {ref_clk, ckr, fb, done} = clocks_in;

  logic rst_n, en, divider_rst, loop_en;
  logic [255:0] fine;
  logic [4:0] band, modulus;
  logic [5:0] code;
  logic [3:0] p;
  logic ext, div_rst;
  logic signed [15:0] error;
  logic [8:0] fine_code;
  logic signed [36:0] integ;
  logic [20:0] residue;

  assign {fine_high, fine_low} = fine[WINDOW_START +: 64];
  assign control = {en, divider_rst, band, p, ext};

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

  vinsco_loop #(.FINE_RESET(FINE_CENTER), .BAND_RESET(BAND), .FCW_RESET(FCW)) logic_core (
    .ref_clk(ref_clk), .ckr(ckr), .done(done), .fb(fb), .rst_n(rst_n), .q(q),
    .fcw(FCW), .setpoint(SETPOINT), .k_gain(K_GAIN), .k_inv(K_INV),
    .kp(KP), .ki(KI), .g_inv(G_INV), .fine_center(FINE_CENTER), .band_in(BAND),
    .loop_en(loop_en), .dither_en(DITHER), .div_hold(1'b0), .freeze(1'b0),
    .slew(1'b0), .align_request(1'b0), .shift_in(5'sd0), .integ_load(1'b0), .integ_step(24'sd0),
    .fine(fine), .band(band), .p(p), .ext(ext), .div_rst(div_rst),
    .code(code), .code_moves(), .e(error), .fine_code(fine_code), .modulus(modulus), .integ(integ), .r(residue)
  );

  // cycle log
  integer log_file;
  initial log_file = $fopen("logic.log", "w");

  always @(posedge ckr) begin
    $fwrite(log_file, "ckr %0.3f code %0d e %0d fine %0d modulus %0d integ %0d r %0d loop %0d\n",
            $realtime, code, error, fine_code, modulus, integ, residue, loop_en);
    $fflush(log_file);
  end

  always @(posedge ref_clk) $fwrite(log_file, "ref %0.3f\n", $realtime);
  always @(posedge fb) $fwrite(log_file, "fb %0.3f\n", $realtime);
  always @(posedge done) $fwrite(log_file, "done %0.3f q %h\n", $realtime, q);

  // the modulus register loads on this edge, so read it just after
  always @(negedge fb)
    #1 $fwrite(log_file, "fbfall %0.3f p %0d ext %0d\n", $realtime, p, ext);
endmodule
