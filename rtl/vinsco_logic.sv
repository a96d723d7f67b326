`timescale 1ps/1fs

module vinsco_logic (
  input  logic         ref_clk,
  input  logic         ckr,
  input  logic         done,
  input  logic         fb,
  input  logic [63:0]  q,
  input  logic         rst_n,
  input  logic         standby,
  input  logic         reg_sel,
  input  logic         reg_we,
  input  logic [3:0]   reg_addr,
  input  logic [31:0]  reg_wdata,
  output logic [31:0]  reg_rdata,
  output logic [4:0]   band,
  output logic [255:0] fine,
  output logic         dco_en,
  output logic [3:0]   p,
  output logic         ext,
  output logic         div_rst,
  output logic         locked,
  output logic         lol,
  output logic         cal_err
);

  // loop gains in Q0.16 for 8 MHz at damping 1.2 with two reference cycles of loop delay. the raised
  // gears keep the peaking within a few dB of the normal loop's: the learning gear takes KP x1.5 and
  // KI x2, the wake's first gear KP x1.5 and KI x4, its second KP x1.25 and KI x2. a proportional
  // gain of x2 or more peaks by several dB here.
  localparam logic [15:0] KP        = 16'd7563;
  localparam logic [15:0] KI        = 16'd152;
  localparam logic [15:0] KP_RAISED = KP + (KP >> 1);
  localparam logic [15:0] KP_MILD   = KP + (KP >> 2);
  localparam logic [15:0] KI_RAISED = KI << 1;
  localparam logic [15:0] KI_WAKE   = KI << 2;
  localparam int FRAC_BITS          = 20;

  // resets
  logic rst_ref_n;
  logic rst_ckr_n;

  vinsco_reset_sync ref_reset (.clk(ref_clk), .rst_in_n(rst_n), .rst_out_n(rst_ref_n));
  vinsco_reset_sync ckr_reset (.clk(ckr), .rst_in_n(rst_ref_n), .rst_out_n(rst_ckr_n));

  // ref domain
  logic        enable;
  logic        spread_en;
  logic        dither_en;
  logic [24:0] word;
  logic        standby_sync;
  logic        ckr_alive;
  logic [3:0]  state;
  logic        timeout;
  logic        count_window;
  logic        count_clear;
  logic [11:0] count;
  logic [24:0] core_word;
  logic [4:0]  band_select;
  logic [8:0]  fine_center;
  logic        loop_en;
  logic        dither_core;
  logic        div_hold;
  logic        freeze;
  logic        wake_mode;
  logic [1:0]  gear_mode;
  logic        slew;
  logic signed [4:0] wake_move;
  logic        align_request;
  logic        integ_load;
  logic signed [23:0] integ_step;
  logic        spread_run;
  logic        spread_hold;
  logic        k_init;
  logic        k_learn;
  logic        k_track;
  logic        lock_arm;
  logic [15:0] g_inv;
  logic        locked_ref;
  logic        lost_ref;

  // ckr domain
  logic [24:0]        spread_offset;
  logic [24:0]        fcw;
  logic [13:0]        k_gain;
  logic [15:0]        k_inv;
  logic [13:0]        setpoint;
  logic [5:0]         code;
  logic signed [7:0]  code_moves;
  logic signed [15:0] e;
  logic [8:0]         fine_code;
  logic [4:0]         modulus;
  logic signed [36:0] integ;
  logic [20:0]        r;
  logic               locked_ckr;
  logic               lost_ckr;
  logic               lost_toggle;
  logic               alive_toggle;

  vinsco_sync standby_synchroniser (.clk(ref_clk), .rst_n(rst_ref_n), .d(standby), .q(standby_sync));

  vinsco_registers registers (
    .ref_clk     (ref_clk),
    .rst_n       (rst_ref_n),
    .reg_sel     (reg_sel),
    .reg_we      (reg_we),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_rdata   (reg_rdata),
    .state       (state),
    .locked      (locked),
    .lost        (lost_ref),
    .cal_err     (cal_err),
    .timeout     (timeout),
    .band        (band),
    .fine_code   (fine_code),
    .fine_center (fine_center),
    .k_gain      (k_gain),
    .k_inv       (k_inv),
    .g_inv       (g_inv),
    .integ       (integ),
    .count       (count),
    .enable      (enable),
    .spread_en   (spread_en),
    .dither_en   (dither_en),
    .word        (word),
    .lol         (lol)
  );

  vinsco_sequencer sequencer (
    .ref_clk       (ref_clk),
    .rst_n         (rst_ref_n),
    .enable        (enable),
    .spread_en     (spread_en),
    .dither_en     (dither_en),
    .word          (word),
    .standby       (standby_sync),
    .ckr_alive     (ckr_alive),
    .count         (count),
    .k_gain        (k_gain),
    .k_inv         (k_inv),
    .fine_code     (fine_code),
    .code          (code),
    .code_moves    (code_moves),
    .e             (e),
    .spread_offset (spread_offset),
    .locked        (locked_ref),
    .state         (state),
    .dco_en        (dco_en),
    .count_window  (count_window),
    .count_clear   (count_clear),
    .cal_err       (cal_err),
    .timeout       (timeout),
    .core_word     (core_word),
    .band_select   (band_select),
    .fine_center   (fine_center),
    .loop_en       (loop_en),
    .dither_core   (dither_core),
    .div_hold      (div_hold),
    .freeze        (freeze),
    .wake_mode     (wake_mode),
    .gear_mode     (gear_mode),
    .slew          (slew),
    .wake_move     (wake_move),
    .align_request (align_request),
    .integ_load    (integ_load),
    .integ_step    (integ_step),
    .spread_run    (spread_run),
    .spread_hold   (spread_hold),
    .k_init        (k_init),
    .k_learn       (k_learn),
    .k_track       (k_track),
    .lock_arm      (lock_arm),
    .g_inv         (g_inv)
  );

  // ring activity, seen from the ref domain
  logic       alive_sync;
  logic       alive_last;
  logic [2:0] alive_timer;

  always_ff @(posedge ckr or negedge rst_ckr_n) begin
    if (!rst_ckr_n) alive_toggle <= 1'b0;
    else            alive_toggle <= ~alive_toggle;
  end

  vinsco_sync alive_synchroniser (.clk(ref_clk), .rst_n(rst_ref_n), .d(alive_toggle), .q(alive_sync));

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      alive_last  <= 1'b0;
      alive_timer <= '0;
    end else begin
      alive_last <= alive_sync;
      if (alive_sync != alive_last) alive_timer <= 3'd4;
      else if (alive_timer != '0)   alive_timer <= alive_timer - 1'b1;
    end
  end

  assign ckr_alive = alive_timer != '0;

  // lock state back to the ref domain
  always_ff @(posedge ckr or negedge rst_ckr_n) begin
    if (!rst_ckr_n)    lost_toggle <= 1'b0;
    else if (lost_ckr) lost_toggle <= ~lost_toggle;
  end

  logic lost_sync;
  logic lost_last;

  vinsco_sync locked_synchroniser (.clk(ref_clk), .rst_n(rst_ref_n), .d(locked_ckr), .q(locked_ref));
  vinsco_sync lost_synchroniser (.clk(ref_clk), .rst_n(rst_ref_n), .d(lost_toggle), .q(lost_sync));

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) lost_last <= 1'b0;
    else            lost_last <= lost_sync;
  end

  assign lost_ref = lost_sync != lost_last;
  assign locked   = locked_ref && lock_arm;

  // ref to ckr
  // these registers launch on the falling ref edge, half a cycle ahead of the ckr edge that takes
  // them, because ckr rises within about one dco period of ref and a rising-edge launch would race it
  logic [24:0] word_ckr;
  logic [4:0]  band_ckr;
  logic [8:0]  fine_center_ckr;
  logic [15:0] g_inv_ckr;
  logic        loop_en_ckr;
  logic        dither_ckr;
  logic        div_hold_ckr;
  logic        freeze_ckr;
  logic        wake_mode_ckr;
  logic [1:0]  gear_ckr;
  logic        slew_ckr;
  logic signed [4:0] move_ckr;
  logic        align_ckr;
  logic        load_ckr;
  logic signed [23:0] step_ckr;
  logic        spread_run_ckr;
  logic        spread_hold_ckr;
  logic        k_init_ckr;
  logic        k_learn_ckr;
  logic        k_track_ckr;
  logic        lock_arm_ckr;

  always_ff @(negedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      word_ckr        <= 25'(8 << FRAC_BITS);
      band_ckr        <= 5'd16;
      fine_center_ckr <= 9'd128;
      g_inv_ckr       <= 16'(64 << 7);
      loop_en_ckr     <= 1'b0;
      dither_ckr      <= 1'b0;
      div_hold_ckr    <= 1'b1;
      freeze_ckr      <= 1'b0;
      wake_mode_ckr   <= 1'b0;
      gear_ckr        <= '0;
      slew_ckr        <= 1'b0;
      move_ckr        <= '0;
      align_ckr       <= 1'b0;
      load_ckr        <= 1'b0;
      step_ckr        <= '0;
      spread_run_ckr  <= 1'b0;
      spread_hold_ckr <= 1'b1;
      k_init_ckr      <= 1'b1;
      k_learn_ckr     <= 1'b0;
      k_track_ckr     <= 1'b0;
      lock_arm_ckr    <= 1'b0;
    end else begin
      word_ckr        <= core_word;
      band_ckr        <= band_select;
      fine_center_ckr <= fine_center;
      g_inv_ckr       <= g_inv;
      loop_en_ckr     <= loop_en;
      dither_ckr      <= dither_core;
      div_hold_ckr    <= div_hold;
      freeze_ckr      <= freeze;
      wake_mode_ckr   <= wake_mode;
      gear_ckr        <= gear_mode;
      slew_ckr        <= slew;
      move_ckr        <= wake_move;
      align_ckr       <= align_request;
      load_ckr        <= integ_load;
      step_ckr        <= integ_step;
      spread_run_ckr  <= spread_run;
      spread_hold_ckr <= spread_hold;
      k_init_ckr      <= k_init;
      k_learn_ckr     <= k_learn;
      k_track_ckr     <= k_track;
      lock_arm_ckr    <= lock_arm;
    end
  end

  // spread profile
  vinsco_spread spread (
    .ckr    (ckr),
    .rst_n  (rst_ckr_n),
    .enable (spread_run_ckr),
    .hold   (spread_hold_ckr),
    .word   (word_ckr),
    .offset (spread_offset)
  );

  assign fcw = wake_mode_ckr ? word_ckr : word_ckr - spread_offset;

  // normalization
  vinsco_gain_k gain_k (
    .ckr      (ckr),
    .rst_n    (rst_ckr_n),
    .init     (k_init_ckr),
    .learn    (k_learn_ckr),
    .track    (k_track_ckr),
    .word     (fcw),
    .code     (code),
    .e        (e),
    .r        (r),
    .k_gain   (k_gain),
    .k_inv    (k_inv),
    .setpoint (setpoint)
  );

  // loop core; in wake mode r is held at 0 and the setpoint at 32. the core takes wake mode from a
  // ckr copy, a cycle after the word, because k_gain goes into the K r product and a select from the
  // falling ref edge left that product too little of its half cycle.
  logic wake_core;

  always_ff @(posedge ckr or negedge rst_ckr_n) begin
    if (!rst_ckr_n) wake_core <= 1'b0;
    else            wake_core <= wake_mode_ckr;
  end

  vinsco_loop core (
    .ref_clk     (ref_clk),
    .ckr         (ckr),
    .done        (done),
    .fb          (fb),
    .rst_n       (rst_ckr_n),
    .q           (q),
    .fcw         (fcw),
    .setpoint    (wake_core ? 14'(32 << 8) : setpoint),
    .k_gain      (wake_core ? 14'd0 : k_gain),
    .k_inv       (k_inv),
    .kp          ((gear_ckr == 2'd3) ? KP_MILD : (gear_ckr != 2'd0) ? KP_RAISED : KP),
    .ki          ((gear_ckr == 2'd2) ? KI_WAKE : (gear_ckr != 2'd0) ? KI_RAISED : KI),
    .g_inv       (g_inv_ckr),
    .fine_center (fine_center_ckr),
    .band_in     (band_ckr),
    .loop_en     (loop_en_ckr),
    .dither_en   (dither_ckr),
    .div_hold    (div_hold_ckr),
    .freeze      (freeze_ckr),
    .slew        (slew_ckr),
    .align_request (align_ckr),
    .shift_in    (move_ckr),
    .integ_load  (load_ckr),
    .integ_step  (step_ckr),
    .fine        (fine),
    .band        (band),
    .p           (p),
    .ext         (ext),
    .div_rst     (div_rst),
    .code        (code),
    .code_moves  (code_moves),
    .e           (e),
    .fine_code   (fine_code),
    .modulus     (modulus),
    .integ       (integ),
    .r           (r)
  );

  vinsco_lock_detect lock_detect (
    .ckr    (ckr),
    .rst_n  (rst_ckr_n),
    .arm    (lock_arm_ckr),
    .code   (code),
    .e      (e),
    .k_gain (k_gain),
    .fcw    (fcw),
    .locked (locked_ckr),
    .lost   (lost_ckr)
  );

  // fb domain
  vinsco_fb_counter fb_counter (
    .fb     (fb),
    .clear  (count_clear | ~rst_ref_n),
    .window (count_window),
    .count  (count)
  );

endmodule
