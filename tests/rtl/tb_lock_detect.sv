`timescale 1ps/1fs

module tb_lock_detect;

  logic               ckr = 1'b0;
  logic               rst_n = 1'b1;
  logic               arm = 1'b0;
  logic [5:0]         code = 6'd32;
  logic signed [15:0] e = '0;
  logic [13:0]        k_gain = 14'(32 << 8);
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

  task automatic acquire();
    for (int m = 0; m < 64; m++) tick((m % 2) ? 511 : -511, 32);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;

    // disarmed: never locks
    for (int m = 0; m < 100; m++) tick(0, 32);
    expect_state(1'b0, 0, "disarmed");

    // lock after 64 cycles under 2 LSB, not after 63
    arm = 1'b1;
    for (int m = 0; m < 63; m++) tick((m % 2) ? 511 : -511, 32);
    expect_state(1'b0, 0, "63 cycles");
    tick(0, 32);
    expect_state(1'b1, 0, "64 cycles");

    // 2 LSB exactly is not under 2 LSB
    arm = 1'b0;
    tick(0, 32);
    arm = 1'b1;
    for (int m = 0; m < 63; m++) tick(0, 32);
    tick(512, 32);
    expect_state(1'b0, 0, "one cycle at 2 LSB");
    for (int m = 0; m < 63; m++) tick(-512, 32);
    expect_state(1'b0, 0, "-2 LSB");
    acquire();
    expect_state(1'b1, 0, "relock");

    // three saturated codes keep the lock, the fourth loses it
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

    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
