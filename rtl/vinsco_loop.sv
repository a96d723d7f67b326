`timescale 1ps/1fs

module vinsco_loop #(
  parameter int FINE_RESET = 128,
  parameter int BAND_RESET = 16,
  parameter logic signed [36:0] INTEG_RESET = '0,
  parameter logic [24:0]        FCW_RESET   = '0
) (
  input  logic               ref_clk,
  input  logic               ckr,
  input  logic               done,
  input  logic               fb,
  input  logic               rst_n,
  input  logic [63:0]        q,
  input  logic [24:0]        fcw,
  input  logic [13:0]        setpoint,
  input  logic [13:0]        k_gain,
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
  input  logic               slew,
  input  logic               align_request,
  input  logic signed [4:0]  shift_in,
  input  logic               integ_load,
  input  logic signed [23:0] integ_step,
  output logic [255:0]       fine,
  output logic [4:0]         band,
  output logic [3:0]         p,
  output logic               ext,
  output logic               div_rst,
  output logic [5:0]         code,
  output logic signed [7:0]  code_moves,
  output logic signed [15:0] e,
  output logic [8:0]         fine_code,
  output logic [4:0]         modulus,
  output logic signed [36:0] integ,
  output logic [20:0]        r
);

  localparam int CODE_MAX      = 63;
  localparam int FRAC_BITS     = 20;
  localparam int GAIN_FRAC     = 8;
  localparam int PHI_WIDTH     = 21;
  localparam int RESTART_EDGES = 9;
  localparam int RESTART_COUNT = 6;
  localparam int RESTART_ALIGN = 4;
  localparam logic signed [32:0] PHI_MAX = (33'sd1 <<< (PHI_WIDTH - 1)) - 33'sd1;
  localparam logic signed [32:0] PHI_MIN = -(33'sd1 <<< (PHI_WIDTH - 1));

  logic [63:0]        word;
  logic [5:0]         code_now;
  logic [20:0]        residue;
  logic signed [15:0] e_now;
  logic [20:0]        residue_kr;
  logic               hold_now;
  logic               hold;
  logic               align_now;
  logic               align;
  logic [2:0]         restart_count;
  logic               armed;
  logic               restart_ready;
  logic               restart_ready_next;
  logic               retry;
  logic signed [32:0] phi_product;
  logic signed [32:0] phi_rounded;
  logic signed [20:0] phi;
  logic signed [20:0] phase_shift;
  logic [27:0]        ci;
  logic [28:0]        cs;
  logic signed [45:0] steer;
  logic [24:0]        fcw_held;
  logic [5:0]         twice;
  logic [4:0]         whole;
  logic [4:0]         first_next;
  logic [4:0]         second_next;
  logic               restart_fixed;
  logic               restart_fixed_next;
  logic [4:0]         modulus_next;
  logic [4:0]         restart_second_next;
  logic [4:0]         restart_first_held;
  logic [4:0]         restart_second_held;
  logic [4:0]         restart_first;
  logic signed [7:0]  moves_sent;
  logic signed [7:0]  moves_sent_late;
  logic signed [7:0]  moves_in_fb;
  logic signed [7:0]  word_moves;

  // done domain
  vinsco_capture capture (
    .done  (done),
    .rst_n (rst_n),
    .q     (q),
    .moves (moves_in_fb),
    .word  (word),
    .word_moves (word_moves)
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
    .fcw       (fcw_held),
    .dither_en (dither_en),
    .shift     (phase_shift),
    .modulus   (modulus),
    .modulus_next (modulus_next),
    .residue   (residue)
  );

  vinsco_phase_error phase_error (
    .ckr        (ckr),
    .rst_n      (rst_n),
    .code       (code_now),
    .setpoint   (setpoint),
    .k_gain     (k_gain),
    .residue    (residue),
    .whole_word (fcw_held[FRAC_BITS-1:0] == '0),
    .e          (e_now)
  );

  // phase register
  // only the encoder and e lie between done and the next ckr edge. the filter, the fine code and the
  // alignment's shift take the registered e, hold and align one edge later.
  // code 0 holds the integrator and drops the proportional term, because it reads alike for an fb
  // up to 2 ns early and one over 1.3 ns late. code 63 is always late, so it acts as the largest late
  // error instead. a hold there would keep a slow ring slow while fb drifts further out. freeze holds
  // while the controller restarts the divider, and so does the restart count below. while the wake's
  // gears run the fb is known to lie near the window, so there code 0 is early and slews instead.
  assign hold_now = ((code_now == 6'd0) && !slew) || freeze || (restart_count != '0) || align_request;

  // restart alignment
  // the release that follows reset is left out, so a core run straight from reset keeps its start.
  // the third conversion after a release, seen at count 4, is the first from an fb that the
  // accumulator will time. its phase error, in dco periods, is taken out of the accumulator once at
  // the next edge, and the count holds the filter until the conversions that follow the shift.
  // a frozen restart is the wake's, whose controller measures the landing itself and asks for the
  // alignment once the ring runs at the word. an asked alignment holds the filter like a restart's,
  // until the conversions that follow the shift.
  assign align_now = (((restart_count == 3'(RESTART_ALIGN)) && !freeze) || align_request)
                     && (code_now != 6'd0) && (code_now != 6'(CODE_MAX));

  // an fb outside the window at that conversion cannot be aligned, so the divider is released again
  // a cycle later, at another ring phase
  assign retry = (restart_count == 3'(RESTART_ALIGN)) && !align_now && loop_en && !freeze;

  assign phi_product = e * $signed({1'b0, k_inv});
  assign phi_rounded = (phi_product + 33'sd128) >>> GAIN_FRAC;
  assign phi         = (phi_rounded > PHI_MAX) ? PHI_MAX[PHI_WIDTH-1:0] :
                       (phi_rounded < PHI_MIN) ? PHI_MIN[PHI_WIDTH-1:0] :
                                                 phi_rounded[PHI_WIDTH-1:0];
  assign phase_shift = align ? phi : '0;

  vinsco_coefficients coefficients (
    .ckr   (ckr),
    .rst_n (rst_n),
    .k_inv (k_inv),
    .g_inv (g_inv),
    .kp    (kp),
    .ki    (ki),
    .ci    (ci),
    .cs    (cs)
  );

  vinsco_pi_filter #(
    .INTEG_RESET (INTEG_RESET)
  ) pi_filter (
    .ckr     (ckr),
    .rst_n   (rst_n),
    .e       (e),
    .ci      (ci),
    .cs      (cs),
    .loop_en (loop_en),
    .hold    (hold),
    .load    (integ_load),
    .load_step (integ_step),
    .integ   (integ),
    .steer   (steer)
  );

  vinsco_dco_code #(
    .FINE_RESET (FINE_RESET)
  ) dco_code (
    .ckr         (ckr),
    .rst_n       (rst_n),
    .steer       (steer),
    .fine_center (fine_center),
    .loop_en     (loop_en),
    .dither_en   (dither_en),
    .fine_code   (fine_code),
    .fine        (fine)
  );

  // restart divisions
  // the divider runs 9 edges after a release whatever its modulus. two fixed divisions then make up
  // twice the word, rounded, so the third fb lands near ref with the ring's phase at the release,
  // and the accumulator's modulus of the first edge after the release sets the fourth division.
  // they are registered beside the held word from the same input, so the fb-side select is a mux.
  assign twice       = 6'((fcw + 25'(1 << (FRAC_BITS - 2))) >> (FRAC_BITS - 1));
  assign whole       = fcw[FRAC_BITS+4:FRAC_BITS];
  assign first_next  = (whole < 5'd16) ? 5'd8 : whole - 5'd8;
  assign second_next = 5'(twice - 6'(RESTART_EDGES) - 6'(first_next));

  // the release after reset follows no hold of the controller's and takes the accumulator's moduli
  assign restart_ready_next = restart_ready | (div_rst & armed);
  assign restart_first      = restart_fixed ? restart_first_held : modulus;
  // the second restart modulus as the next ckr edge registers it, for the modulus register's table
  assign restart_fixed_next  = (whole >= 5'd13) && restart_ready_next;
  assign restart_second_next = restart_fixed_next ? second_next : modulus_next;

  // band, divider reset, word and debug; r is the residue behind e
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      restart_count       <= '0;
      armed               <= 1'b0;
      restart_ready       <= 1'b0;
      restart_fixed       <= 1'b0;
      restart_first_held  <= '0;
      restart_second_held <= '0;
      fcw_held            <= FCW_RESET;
      band                <= 5'(BAND_RESET);
      div_rst             <= 1'b1;
      code                <= '0;
      code_moves          <= '0;
      e                   <= '0;
      hold                <= 1'b0;
      align               <= 1'b0;
      residue_kr          <= '0;
      r                   <= '0;
    end else begin
      restart_count       <= (div_rst && armed)           ? 3'(RESTART_COUNT) :
                             (align_now && align_request) ? 3'(RESTART_ALIGN - 1) :
                             (restart_count != '0)        ? restart_count - 1'b1 : '0;
      armed               <= 1'b1;
      restart_ready       <= restart_ready_next;
      restart_fixed       <= restart_fixed_next;
      restart_first_held  <= first_next;
      restart_second_held <= second_next;
      fcw_held            <= fcw;
      band                <= band_in;
      div_rst             <= div_hold | retry;
      code                <= code_now;
      code_moves          <= word_moves;
      e                   <= e_now;
      hold                <= hold_now;
      align               <= align_now;
      residue_kr          <= residue;
      r                   <= residue_kr;
    end
  end

  // whole-period moves of the wake, counted here and taken by the modulus register one division at a
  // time, so that a move lands once however the fb edges fall against ckr
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)       moves_sent <= '0;
    else if (div_rst) moves_sent <= '0;
    else              moves_sent <= moves_sent + 8'(shift_in);
  end

  always_ff @(negedge ckr or negedge rst_n) begin
    if (!rst_n) moves_sent_late <= '0;
    else        moves_sent_late <= moves_sent;
  end

  // fb domain
  vinsco_modulus modulus_register (
    .fb             (fb),
    .ref_clk        (ref_clk),
    .rst_n          (rst_n),
    .div_rst        (div_rst),
    .modulus_next   (modulus_next),
    .restart_first  (restart_first),
    .restart_second_next (restart_second_next),
    .moves_sent_late (moves_sent_late),
    .moves_at_fb    (moves_in_fb),
    .p              (p),
    .ext            (ext)
  );

endmodule
