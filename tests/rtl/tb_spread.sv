`timescale 1ps/1fs

module tb_spread;

  localparam int PERIOD = 7936;

  logic        ckr = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic        hold = 1'b0;
  logic [24:0] word = 25'(24 << 20);
  logic [24:0] offset;
  int          errors = 0;
  int          checks = 0;

  vinsco_spread dut (.*);

  task automatic fail(input string text);
    errors++;
    $display("FAIL %s", text);
  endtask

  task automatic tick();
    #1000 ckr = 1'b1;
    #1000 ckr = 1'b0;
  endtask

  // one period from the top: depth, peak position, return to nominal and linearity
  task automatic run_period(input real word_value);
    int  peak, peak_at, previous, returned_at;
    real depth, slope_error;
    word = 25'(int'(word_value * (1 << 20)));
    peak = 0;
    peak_at = -1;
    returned_at = -1;
    previous = 0;
    slope_error = 0.0;
    for (int m = 1; m <= 2 * PERIOD; m++) begin
      tick();
      if (int'(offset) > peak) begin
        peak = int'(offset);
        peak_at = m;
      end
      if (m > 1 && m < PERIOD - 1) begin
        if (m != PERIOD / 2 && m != PERIOD / 2 + 1) begin
          real step;
          step = real'(int'(offset) - previous);
          if (m > PERIOD / 2) step = -step;
          if (step < 0) slope_error = slope_error + 1.0;
        end
      end
      if (returned_at < 0 && m > 1 && offset == '0) returned_at = m;
      previous = int'(offset);
    end
    depth = real'(peak) / real'(word);
    $display("word %f: depth %f%% at cycle %0d, back to nominal at cycle %0d", word_value, 100.0 * depth, peak_at,
             returned_at);
    checks++;
    if (depth < 0.004995 || depth > 0.005005) fail($sformatf("depth %f%% at word %f", 100.0 * depth, word_value));
    checks++;
    if (peak_at != PERIOD / 2) fail($sformatf("peak at cycle %0d", peak_at));
    checks++;
    if (returned_at != PERIOD) fail($sformatf("back to nominal at cycle %0d, not %0d", returned_at, PERIOD));
    checks++;
    if (slope_error > 0.0) fail($sformatf("%0d steps against the ramp", int'(slope_error)));
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;

    // off: nominal word
    repeat (100) tick();
    checks++;
    if (offset !== '0) fail($sformatf("offset %0d while off", offset));

    // period and depth at both ends of the word range
    enable = 1'b1;
    run_period(24.0);
    enable = 1'b0;
    repeat (PERIOD) tick();
    enable = 1'b1;
    run_period(16.0);

    // hold freezes the profile
    repeat (1000) tick();
    hold = 1'b1;
    begin
      logic [24:0] held;
      held = offset;
      repeat (50) tick();
      checks++;
      if (offset !== held || held == '0) fail($sformatf("offset moved from %0d to %0d while held", held, offset));
    end
    hold = 1'b0;

    // after the enable falls the ramp runs back to nominal and stops there
    enable = 1'b0;
    begin
      int cycles;
      cycles = 0;
      while (offset != '0 && cycles < PERIOD) begin
        tick();
        cycles++;
      end
      checks++;
      if (cycles != PERIOD - 1000) fail($sformatf("returned to nominal after %0d cycles", cycles));
      repeat (PERIOD) tick();
      checks++;
      if (offset !== '0) fail("profile restarted with the enable low");
    end

    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
