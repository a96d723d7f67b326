`timescale 1ps/1fs

module vinsco_loop (
  input  logic               ckr,
  input  logic               done,
  input  logic               fb,
  input  logic               rst_n,
  input  logic [31:0]        q,
  input  logic [24:0]        fcw,
  input  logic [12:0]        setpoint,
  input  logic [12:0]        k_gain,
  input  logic [15:0]        k_inv,
  input  logic [15:0]        kp,
  input  logic [15:0]        ki,
  input  logic [15:0]        g_inv,
  input  logic [8:0]         fine_center,
  input  logic [4:0]         band_in,
  input  logic               loop_en,
  input  logic               dither_en,
  input  logic               div_hold,
  input  logic               freeze,
  output logic [255:0]       fine,
  output logic [4:0]         band,
  output logic [3:0]         p,
  output logic               ext,
  output logic               div_rst,
  output logic [4:0]         code,
  output logic signed [14:0] e,
  output logic [8:0]         fine_code,
  output logic [4:0]         modulus,
  output logic signed [36:0] integ,
  output logic [20:0]        r
);

  localparam int CODE_MAX   = 31;
  localparam int BAND_RESET = 16;

  logic [31:0]        word;
  logic [4:0]         code_now;
  logic [20:0]        residue;
  logic signed [14:0] e_now;
  logic signed [20:0] phi;
  logic signed [20:0] phi_filter;
  logic [20:0]        residue_kr;
  logic signed [37:0] tune;
  logic               hold;

  // done domain
  vinsco_capture capture (
    .done  (done),
    .rst_n (rst_n),
    .q     (q),
    .word  (word)
  );

  // ckr domain
  // word is read here without a synchroniser. done rises 1 to 1.7 ns after ref and the next
  // ckr edge comes about 2.5 ns later, so the capture register has settled by timing alone.
  vinsco_encoder encoder (
    .word (word),
    .code (code_now)
  );

  vinsco_accumulator accumulator (
    .ckr       (ckr),
    .rst_n     (rst_n),
    .fcw       (fcw),
    .dither_en (dither_en),
    .modulus   (modulus),
    .residue   (residue)
  );

  vinsco_phase_error phase_error (
    .ckr      (ckr),
    .rst_n    (rst_n),
    .code     (code_now),
    .setpoint (setpoint),
    .k_gain   (k_gain),
    .residue  (residue),
    .k_inv    (k_inv),
    .e        (e_now),
    .phi      (phi)
  );

  // freeze holds the integrator and drops the proportional term, so the fine code stays at the
  // integrator's value while the controller restarts the divider
  assign hold       = (code_now == 5'd0) || (code_now == 5'(CODE_MAX)) || freeze;
  assign phi_filter = freeze ? '0 : phi;

  vinsco_pi_filter pi_filter (
    .ckr     (ckr),
    .rst_n   (rst_n),
    .phi     (phi_filter),
    .kp      (kp),
    .ki      (ki),
    .loop_en (loop_en),
    .hold    (hold),
    .integ   (integ),
    .tune    (tune)
  );

  vinsco_dco_code dco_code (
    .ckr         (ckr),
    .rst_n       (rst_n),
    .tune        (tune),
    .g_inv       (g_inv),
    .fine_center (fine_center),
    .loop_en     (loop_en),
    .dither_en   (dither_en),
    .fine_code   (fine_code),
    .fine        (fine)
  );

  // band, divider reset and debug; r is the residue behind e
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      band       <= 5'(BAND_RESET);
      div_rst    <= 1'b1;
      code       <= '0;
      e          <= '0;
      residue_kr <= '0;
      r          <= '0;
    end else begin
      band       <= band_in;
      div_rst    <= div_hold;
      code       <= code_now;
      e          <= e_now;
      residue_kr <= residue;
      r          <= residue_kr;
    end
  end

  // fb domain
  vinsco_modulus modulus_register (
    .fb      (fb),
    .rst_n   (rst_n),
    .div_rst (div_rst),
    .modulus (modulus),
    .p       (p),
    .ext     (ext)
  );

endmodule
