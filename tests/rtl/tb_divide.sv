`timescale 1ps/1fs

module tb_divide;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [49:0] numerator = '0;
  logic [36:0] denominator = '0;
  logic        busy;
  logic        valid;
  logic [15:0] quotient;
  int          errors = 0;
  int          checks = 0;

  vinsco_divide #(.NUM_BITS(50), .DEN_BITS(37), .QUO_BITS(16)) dut (.*);

  always #500 clk = ~clk;

  task automatic divide(input logic [49:0] n, input logic [36:0] d, input logic [15:0] wanted, input string label);
    int cycles;
    @(negedge clk);
    numerator = n;
    denominator = d;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 1;
    while (!valid && cycles < 40) begin
      @(negedge clk);
      cycles++;
    end
    checks++;
    if (!valid || quotient !== wanted) begin
      errors++;
      $display("FAIL %s: %0d / %0d gave %0d (valid %b), expected %0d", label, n, d, quotient, valid, wanted);
    end
    checks++;
    if (cycles > 18) begin
      errors++;
      $display("FAIL %s took %0d cycles", label, cycles);
    end
  endtask

  initial begin
    logic [49:0] n;
    logic [36:0] d;

    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;

    divide(50'd100, 37'd7, 16'd14, "small");
    divide(50'd7, 37'd100, 16'd0, "below one");
    divide(50'd65535, 37'd1, 16'd65535, "largest quotient");
    divide(50'd65536, 37'd1, 16'hffff, "overflow saturates");
    divide(50'd12345, 37'd0, 16'hffff, "division by zero saturates");
    // g_inv of a 6 GHz count pair: 112 (412 + 353) 2^27 / (24 2^20 59)
    divide(50'd112 * 50'd765 << 27, 37'd24 * 37'd59 << 20, 16'(64'd112 * 64'd765 * 128 / (64'd24 * 64'd59)), "gain");

    // random operands against the exact quotient
    for (int m = 0; m < 200; m++) begin
      d = {$urandom, $urandom} & 37'h1f_ffff_ffff;
      d = d >> ($urandom % 30);
      if (d == '0) d = 37'd1;
      n = {$urandom, $urandom} & 50'h3_ffff_ffff_ffff;
      n = n >> ($urandom % 40);
      divide(n, d, (n / d > 65535) ? 16'hffff : 16'(n / d), "random");
    end

    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
