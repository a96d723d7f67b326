`timescale 1ps/1fs

module tb_encoder;

  logic [63:0] word;
  logic [5:0]  code;
  int          errors = 0;
  int          checks = 0;
  int          previous;
  bit [63:0]   seen;

  vinsco_encoder dut (.word(word), .code(code));

  task automatic expect_code(input logic [63:0] value, input int expected, input string label);
    word = value;
    #1;
    checks++;
    if (code !== 6'(expected)) begin
      errors++;
      $display("FAIL %s: word %h gave %0d, expected %0d", label, value, code, expected);
    end
  endtask

  function automatic logic [63:0] thermometer(input int n);
    return (n >= 64) ? 64'hffff_ffff_ffff_ffff : ((64'd1 << n) - 64'd1);
  endfunction

  initial begin
    // clean codes, every code once
    seen = '0;
    for (int n = 0; n <= 64; n++) begin
      expect_code(thermometer(n), (n > 63) ? 63 : n, "clean");
      seen[code] = 1'b1;
    end
    checks++;
    if (seen !== 64'hffff_ffff_ffff_ffff) begin
      errors++;
      $display("FAIL clean sweep missed codes %h", ~seen);
    end

    // swapped neighbours keep the count
    for (int n = 3; n <= 62; n++) begin
      expect_code(thermometer(n) & ~(64'd1 << (n - 2)) | (64'd1 << n), n, "swap");
      expect_code(thermometer(n) & ~(64'd1 << (n - 1)) | (64'd1 << (n + 1)), n, "double swap");
    end

    // single zero inside the ones reads one lower
    for (int n = 4; n <= 63; n++) expect_code(thermometer(n) & ~(64'd1 << (n - 3)), n - 1, "bubble");

    // single-bit bubbles at either end stay saturated or low
    expect_code(64'hffff_ffff_ffff_fffe, 63, "low bubble at full scale");
    expect_code(64'h7fff_ffff_ffff_ffff, 63, "top bubble at full scale");
    expect_code(64'h4000_0000_0000_0000, 1, "stray top one");
    expect_code(64'h8000_0000_0000_0001, 2, "stray top one with code 1");
    expect_code(64'h0000_0000_c000_0000, 2, "old top bits alone");

    // reversed edges
    expect_code(64'hffff_ffff_0000_0000, 0, "reversed");
    expect_code(64'hc000_0000_0000_0000, 0, "reversed, two ones");
    expect_code(64'hffff_ffff_ffff_fffc, 0, "reversed, two zeros");
    expect_code(64'h0000_0000_ffff_fffc, 30, "zeros low, top clear");

    // missing code: bit 10 stuck at 0 widens code 10 and moves every higher code down one
    seen = '0;
    for (int n = 0; n <= 64; n++) begin
      previous = (n <= 10) ? n : ((n - 1 > 63) ? 63 : n - 1);
      expect_code(thermometer(n) & ~(64'd1 << 10), previous, "stuck bit");
      seen[code] = 1'b1;
    end
    checks++;
    if (seen !== 64'hffff_ffff_ffff_ffff) begin
      errors++;
      $display("FAIL stuck bit: codes seen %h", seen);
    end

    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
