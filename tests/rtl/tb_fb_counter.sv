`timescale 1ps/1fs

module tb_fb_counter;

  logic        ref_clk = 1'b0;
  logic        fb = 1'b0;
  logic        clear = 1'b1;
  logic        window = 1'b0;
  logic [11:0] count;
  real         fb_half_ps = 700.0;
  bit          fb_run = 1'b1;
  int          errors = 0;
  int          checks = 0;

  vinsco_fb_counter dut (.*);

  task automatic fail(input string text);
    errors++;
    $display("FAIL %s", text);
  endtask

  always #2000 ref_clk = ~ref_clk;

  initial begin
    #(333.0);
    forever begin
      if (fb_run) fb = ~fb;
      #(fb_half_ps);
    end
  end

  // the ref-domain side, as the sequencer drives it: clear, open for the window, close, hold off
  task automatic measure(input int cycles, output int result, output bit moved);
    logic [11:0] first;
    @(posedge ref_clk) clear <= 1'b1;
    repeat (2) @(posedge ref_clk);
    clear <= 1'b0;
    repeat (2) @(posedge ref_clk);
    window <= 1'b1;
    repeat (cycles) @(posedge ref_clk);
    window <= 1'b0;
    repeat (4) @(posedge ref_clk);
    first = count;
    repeat (20) @(posedge ref_clk);
    moved = count !== first;
    result = int'(first);
  endtask

  task automatic check_rate(input real half_ps, input int cycles);
    int  result;
    bit  moved;
    real expected;
    fb_half_ps = half_ps;
    measure(cycles, result, moved);
    expected = cycles * 4000.0 / (2.0 * half_ps);
    $display("fb period %0.1f ps over %0d cycles: count %0d, expected %0.2f", 2.0 * half_ps, cycles, result, expected);
    checks++;
    if (real'(result) < expected - 1.0 || real'(result) > expected + 1.0)
      fail($sformatf("count %0d for %0.2f", result, expected));
    checks++;
    if (moved) fail("count moved after the hold-off");
  endtask

  initial begin
    int  result;
    bit  moved;

    // held clear
    repeat (10) @(posedge ref_clk);
    checks++;
    if (count !== '0) fail($sformatf("count %0d while cleared", count));

    // modulus 8 from 2 to 9 GHz, windows of 8 to 128 cycles, fb faster and slower than ref
    check_rate(700.0, 8);
    check_rate(700.0, 128);
    check_rate(444.4, 64);
    check_rate(1000.0, 16);
    check_rate(2400.0, 128);
    check_rate(3100.0, 32);
    check_rate(713.3, 128);

    // clear empties a held count with fb stopped
    fb_run = 1'b0;
    measure(64, result, moved);
    checks++;
    if (result != 0) fail($sformatf("count %0d with fb stopped", result));
    fb_run = 1'b1;

    // the count saturates instead of wrapping
    fb_half_ps = 100.0;
    measure(250, result, moved);
    checks++;
    if (result != 4095) fail($sformatf("count %0d, not saturated", result));

    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
