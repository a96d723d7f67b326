`timescale 1ps/1fs

module tb_accumulator;

  localparam int FRAC_BITS = 20;
  localparam int ONE = 1 << FRAC_BITS;

  logic        ckr = 1'b0;
  logic        rst_n = 1'b1;
  logic [24:0] fcw;
  logic        dither_en;
  logic [4:0]  modulus;
  logic [20:0] residue;
  int          errors = 0;
  int          checks = 0;

  vinsco_accumulator dut (
    .ckr(ckr), .rst_n(rst_n), .fcw(fcw), .dither_en(dither_en), .shift(21'sd0),
    .modulus(modulus), .residue(residue)
  );

  task automatic fail(input string text);
    errors++;
    $display("FAIL %s", text);
  endtask

  task automatic tick();
    #1000 ckr = 1'b1;
    #1000 ckr = 1'b0;
  endtask

  task automatic restart();
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
  endtask

  // mean modulus over 2^k cycles and the moduli used
  task automatic run_mean(input int integer_part, input int fraction, input int cycles,
                          input bit dither, input int low, input int high, input real tolerance);
    longint total;
    int     count_low, count_high;
    real    mean, wanted;
    fcw = {5'(integer_part), 20'(fraction)};
    dither_en = dither;
    restart();
    total = 0;
    count_low = 0;
    count_high = 0;
    for (int m = 0; m < cycles; m++) begin
      tick();
      total += modulus;
      if (modulus == low) count_low++;
      else if (modulus == high) count_high++;
      else fail($sformatf("fcw %0d + %0d/2^20 gave modulus %0d", integer_part, fraction, modulus));
    end
    mean = real'(total) / cycles;
    wanted = integer_part + real'(fraction) / ONE;
    checks++;
    if (mean - wanted > tolerance || wanted - mean > tolerance)
      fail($sformatf("mean modulus %f, expected %f", mean, wanted));
    checks++;
    if (count_low == 0 || count_high == 0)
      fail($sformatf("modulus %0d seen %0d times, %0d seen %0d times", low, count_low, high, count_high));
    $display("fcw %0d + %0d/2^20, dither %0d: mean %f over %0d", integer_part, fraction, dither, mean, cycles);
  endtask

  initial begin
    int  residue_expected;
    int  previous;

    fcw = '0;
    dither_en = 1'b0;

    // exact means without dither
    run_mean(15, 5 * (ONE / 16), 4096, 1'b0, 15, 16, 0.0);
    run_mean(24, 15 * (ONE / 16), 4096, 1'b0, 24, 25, 0.0);
    run_mean(16, 1 * (ONE / 32), 4096, 1'b0, 16, 17, 0.0);

    // dithered means
    run_mean(15, 333_333, 1 << 16, 1'b1, 15, 16, 2.0 / (1 << 16));
    run_mean(24, 987_654, 1 << 16, 1'b1, 24, 25, 2.0 / (1 << 16));

    // integer word: dither alone must carry now and then
    run_mean(16, ONE - 1, 4096, 1'b1, 16, 17, 2.0 / 4096);

    // residue after reset is one
    restart();
    checks++;
    if (residue !== 21'(ONE)) fail($sformatf("residue after reset %h", residue));

    // residue offered to the phase error is 2^20 minus the accumulator one update before the last
    fcw = {5'd20, 20'd377_117};
    dither_en = 1'b1;
    previous = int'(dut.acc);
    for (int m = 0; m < 2000; m++) begin
      tick();
      residue_expected = ONE - previous;
      previous = int'(dut.acc);
      checks++;
      if (residue !== 21'(residue_expected))
        fail($sformatf("cycle %0d: residue %0d, expected %0d", m, residue, residue_expected));
    end

    // carry ordering: the modulus after an edge counts that edge's carry
    fcw = {5'd16, 20'(ONE / 2)};
    dither_en = 1'b0;
    restart();
    tick();
    checks++;
    if (modulus !== 5'd16) fail($sformatf("first half step gave %0d", modulus));
    tick();
    checks++;
    if (modulus !== 5'd17) fail($sformatf("second half step gave %0d", modulus));

    // modulus clamps
    fcw = {5'd31, 20'(ONE / 2)};
    restart();
    for (int m = 0; m < 4; m++) begin
      tick();
      checks++;
      if (modulus !== 5'd31) fail($sformatf("top clamp gave %0d", modulus));
    end
    fcw = {5'd3, 20'd0};
    restart();
    tick();
    checks++;
    if (modulus !== 5'd8) fail($sformatf("bottom clamp gave %0d", modulus));

    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
