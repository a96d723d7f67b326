`timescale 1ps/1fs

// Self-checking cases of the lock detector, or with +vectors=FILE +results=FILE one row a ckr edge
// (arm, code, e, k_gain, fcw) and one line of results a row (locked, lost, threshold).
module tb_lock_detect;

  logic               ckr = 1'b0;
  logic               rst_n = 1'b1;
  logic               arm = 1'b0;
  logic [5:0]         code = 6'd32;
  logic signed [15:0] e = '0;
  logic [13:0]        k_gain = 14'(32 << 8);
  logic [24:0]        fcw = 25'(16 << 20);
  logic               locked;
  logic               lost;
  int                 errors = 0;
  int                 checks = 0;
  int                 losses = 0;

  vinsco_lock_detect dut (.*);

  always @(posedge ckr) if (lost) losses++;

  task automatic fail(input string text);
    errors++;
    $display("FAIL %s", text);
  endtask

  task automatic tick(input int error_q8, input int code_value);
    e = 16'(error_q8);
    code = 6'(code_value);
    #1000 ckr = 1'b1;
    #1000 ckr = 1'b0;
  endtask

  task automatic expect_state(input bit wanted_locked, input int wanted_losses, input string label);
    checks++;
    if (locked !== wanted_locked || losses != wanted_losses) begin
      fail($sformatf("%s: locked %b, losses %0d, expected %b and %0d", label, locked, losses, wanted_locked,
                     wanted_losses));
    end
  endtask

  task automatic expect_threshold(input int wanted, input string label);
    checks++;
    if (dut.threshold !== 6'(wanted)) fail($sformatf("%s: threshold %0d, expected %0d", label, dut.threshold, wanted));
  endtask

  // disarm, set the word and K, and give the threshold its three edges
  task automatic rearm(input int word_q20, input int k_q8);
    arm = 1'b0;
    fcw = 25'(word_q20);
    k_gain = 14'(k_q8);
    for (int m = 0; m < 3; m++) tick(0, 32);
    arm = 1'b1;
  endtask

  // the 17 edges of one window, e from start in steps of step_q8
  task automatic ramp(input int start_q8, input int step_q8);
    for (int m = 0; m <= 16; m++) tick(start_q8 + m * step_q8, 32);
  endtask

  task automatic acquire();
    for (int m = 0; m < 17; m++) tick((m % 2) ? 511 : -511, 32);
  endtask

  task automatic run_vectors(input string vector_path, input string result_path);
    int vectors, results, fields, next_arm, next_code;
    vectors = $fopen(vector_path, "r");
    results = $fopen(result_path, "w");
    if (vectors == 0 || results == 0) $fatal(1, "cannot open %s or %s", vector_path, result_path);
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    while (!$feof(vectors)) begin
      fields = $fscanf(vectors, "%d %d %h %h %h\n", next_arm, next_code, e, k_gain, fcw);
      if (fields != 5) break;
      arm = next_arm[0];
      code = 6'(next_code);
      #1000 ckr = 1'b1;
      #100;
      $fdisplay(results, "%0d %0d %0d", locked, lost, dut.threshold);
      #900 ckr = 1'b0;
    end
    $fclose(vectors);
    $fclose(results);
  endtask

  initial begin
    string vector_path, result_path;
    if ($value$plusargs("vectors=%s", vector_path) && $value$plusargs("results=%s", result_path)) begin
      run_vectors(vector_path, result_path);
      $finish;
    end

    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;

    // disarmed: never locks
    for (int m = 0; m < 100; m++) tick(0, 32);
    expect_state(1'b0, 0, "disarmed");
    // 0.0256 N K sixteenths at N 16 and K 32 is 13.1
    expect_threshold(13, "N 16, K 32");

    // lock at the 17th edge under 2 LSB, the window's last, not at the 16th
    arm = 1'b1;
    for (int m = 0; m < 16; m++) tick((m % 2) ? 511 : -511, 32);
    expect_state(1'b0, 0, "16 edges");
    tick(-511, 32);
    expect_state(1'b1, 0, "17 edges");

    // 2 LSB exactly is not under 2 LSB, on either side, anywhere in the window
    rearm(16 << 20, 32 << 8);
    for (int m = 0; m < 16; m++) tick(0, 32);
    tick(512, 32);
    expect_state(1'b0, 0, "2 LSB at the window's last edge");
    for (int m = 0; m < 16; m++) tick(0, 32);
    expect_state(1'b0, 0, "2 LSB at the window's first edge");
    tick(0, 32);
    expect_state(1'b1, 0, "2 LSB out of the window");
    rearm(16 << 20, 32 << 8);
    for (int m = 0; m < 8; m++) tick(0, 32);
    tick(-512, 32);
    for (int m = 0; m < 16; m++) tick(0, 32);
    expect_state(1'b0, 0, "-2 LSB inside the window");
    tick(0, 32);
    expect_state(1'b1, 0, "-2 LSB out of the window");

    // a saturated code inside the window, with e at 0
    rearm(16 << 20, 32 << 8);
    for (int m = 0; m < 8; m++) tick(0, 32);
    tick(0, 63);
    for (int m = 0; m < 16; m++) tick(0, 32);
    expect_state(1'b0, 0, "code 63 inside the window");
    tick(0, 32);
    expect_state(1'b1, 0, "code 63 out of the window");
    rearm(16 << 20, 32 << 8);
    for (int m = 0; m < 5; m++) tick(0, 32);
    tick(0, 0);
    for (int m = 0; m < 16; m++) tick(0, 32);
    expect_state(1'b0, 0, "code 0 inside the window");

    // a steady offset of 1.5 LSB on either side is no frequency error
    rearm(16 << 20, 32 << 8);
    for (int m = 0; m < 17; m++) tick(384, 32);
    expect_state(1'b1, 0, "steady +1.5 LSB");
    rearm(16 << 20, 32 << 8);
    for (int m = 0; m < 17; m++) tick(-384, 32);
    expect_state(1'b1, 0, "steady -1.5 LSB");

    // phase ramps: a step of s in Q.8 a cycle moves e by s sixteenths over the window. At N 16 and
    // K 25.6 the threshold is 10.49 sixteenths, floored to 10: 10 is 95.4 ppm and 11 is 104.9 ppm
    rearm(16 << 20, 6554);
    expect_threshold(10, "N 16, K 25.6");
    ramp(-80, 10);
    expect_state(1'b1, 0, "rising ramp at 95 ppm, N 16");
    rearm(16 << 20, 6554);
    ramp(80, -10);
    expect_state(1'b1, 0, "falling ramp at 95 ppm, N 16");
    rearm(16 << 20, 6554);
    ramp(-88, 11);
    expect_state(1'b0, 0, "rising ramp at 105 ppm, N 16");
    rearm(16 << 20, 6554);
    ramp(88, -11);
    expect_state(1'b0, 0, "falling ramp at 105 ppm, N 16");
    // at N 23.7 and K 35.5 it is 21.54 sixteenths: 21 is 97.5 ppm and 22 is 102.1 ppm
    rearm(24851251, 9088);
    expect_threshold(21, "N 23.7, K 35.5");
    ramp(-168, 21);
    expect_state(1'b1, 0, "rising ramp at 97 ppm, N 23.7");
    rearm(24851251, 9088);
    ramp(168, -21);
    expect_state(1'b1, 0, "falling ramp at 97 ppm, N 23.7");
    rearm(24851251, 9088);
    ramp(-176, 22);
    expect_state(1'b0, 0, "rising ramp at 102 ppm, N 23.7");
    rearm(24851251, 9088);
    ramp(176, -22);
    expect_state(1'b0, 0, "falling ramp at 102 ppm, N 23.7");
    // one edge after the ramp stops the window holds 15 of its steps, 20 sixteenths, and locks
    tick(176 - 16 * 22, 32);
    expect_state(1'b1, 0, "15 steps of the ramp at 102 ppm");

    // three saturated codes keep the lock, the fourth loses it
    rearm(16 << 20, 32 << 8);
    acquire();
    expect_state(1'b1, 0, "locked at K 32");
    for (int m = 0; m < 3; m++) tick(0, 63);
    tick(0, 32);
    expect_state(1'b1, 0, "three saturated codes");
    for (int m = 0; m < 3; m++) tick(0, 0);
    expect_state(1'b1, 0, "three zero codes");
    tick(0, 0);
    #1;
    expect_state(1'b0, 0, "four zero codes, lock dropped");
    tick(0, 32);
    expect_state(1'b0, 1, "four zero codes, loss reported");

    // (64 - K)/4 with K = 32 is 8 LSB: 16 cycles at 8 LSB keep the lock, 16 above it lose it
    acquire();
    expect_state(1'b1, 1, "locked again");
    for (int m = 0; m < 20; m++) tick((m % 2) ? 2048 : -2048, 32);
    expect_state(1'b1, 1, "20 cycles at 8 LSB");
    for (int m = 0; m < 15; m++) tick(2049, 32);
    expect_state(1'b1, 1, "15 cycles over 8 LSB");
    tick(-2049, 32);
    tick(0, 32);
    expect_state(1'b0, 2, "16 cycles over 8 LSB");

    // the threshold follows K: K = 48 gives 4 LSB
    k_gain = 14'(48 << 8);
    acquire();
    for (int m = 0; m < 16; m++) tick(1030, 32);
    tick(0, 32);
    expect_state(1'b0, 3, "16 cycles over 4 LSB at K 48");

    // no loss without a lock
    for (int m = 0; m < 40; m++) tick(0, 63);
    expect_state(1'b0, 3, "saturated while unlocked");

    // arm low drops the lock without a loss
    acquire();
    expect_state(1'b1, 3, "locked before disarming");
    arm = 1'b0;
    tick(0, 32);
    expect_state(1'b0, 3, "disarmed");

    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
