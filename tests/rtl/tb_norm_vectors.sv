`timescale 1ps/1fs

module tb_norm_vectors;

  logic               ckr = 1'b0;
  logic               rst_n = 1'b1;
  logic               init = 1'b0;
  logic               learn = 1'b0;
  logic               track = 1'b0;
  logic [24:0]        word = '0;
  logic [5:0]         code = '0;
  logic signed [15:0] e = '0;
  logic [20:0]        r = '0;
  logic               spread_enable = 1'b0;
  logic               spread_hold = 1'b0;
  logic               arm = 1'b0;
  logic [13:0]        k_gain;
  logic [15:0]        k_inv;
  logic [13:0]        setpoint;
  logic [24:0]        offset;
  logic               locked;
  logic               lost;

  vinsco_gain_k gain_k (
    .ckr(ckr), .rst_n(rst_n), .init(init), .learn(learn), .track(track), .word(word), .code(code), .e(e),
    .r(r), .k_gain(k_gain), .k_inv(k_inv), .setpoint(setpoint)
  );

  vinsco_spread spread (
    .ckr(ckr), .rst_n(rst_n), .enable(spread_enable), .hold(spread_hold), .word(word), .offset(offset)
  );

  vinsco_lock_detect lock_detect (
    .ckr(ckr), .rst_n(rst_n), .arm(arm), .code(code), .e(e), .k_gain(k_gain), .fcw(word), .locked(locked),
    .lost(lost)
  );

  initial begin
    string vector_path, result_path;
    int    vectors, results, fields;
    int    next_init, next_learn, next_track, next_enable, next_hold, next_arm;

    if (!$value$plusargs("vectors=%s", vector_path) || !$value$plusargs("results=%s", result_path))
      $fatal(1, "vectors and results plusargs are required");
    vectors = $fopen(vector_path, "r");
    results = $fopen(result_path, "w");
    if (vectors == 0 || results == 0) $fatal(1, "cannot open %s or %s", vector_path, result_path);

    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    while (!$feof(vectors)) begin
      fields = $fscanf(vectors, "%d %d %d %h %d %h %h %d %d %d\n", next_init, next_learn, next_track, word, code,
                       e, r, next_enable, next_hold, next_arm);
      if (fields != 10) break;
      init = next_init[0];
      learn = next_learn[0];
      track = next_track[0];
      spread_enable = next_enable[0];
      spread_hold = next_hold[0];
      arm = next_arm[0];
      #1000 ckr = 1'b1;
      #100;
      $fdisplay(results, "%0d %0d %0d %0d %0d %0d", k_gain, k_inv, setpoint, offset, locked, lost);
      #900 ckr = 1'b0;
    end
    $fclose(vectors);
    $fclose(results);
    $finish;
  end

endmodule
