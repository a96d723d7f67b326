`timescale 1ps/1fs

module tb_modulus;

  logic       fb = 1'b0;
  logic       rst_n = 1'b1;
  logic       div_rst = 1'b0;
  logic [4:0] modulus = 5'd16;
  logic [4:0] first = 5'd16;
  logic [4:0] second = 5'd23;
  logic [3:0] p;
  logic       ext;
  int         errors = 0;
  int         checks = 0;
  int         divide;

  vinsco_modulus dut (.fb(fb), .rst_n(rst_n), .div_rst(div_rst), .modulus(modulus), .restart_first(first),
                     .restart_second(second), .p(p), .ext(ext));

  initial begin
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    // the fall after reset takes the restart modulus
    #100 fb = 1'b1;
    #700 fb = 1'b0;
    for (int target = 8; target <= 31; target++) begin
      modulus = 5'(target);

      // nothing moves on the rising edge
      #100 fb = 1'b1;
      #1;
      checks++;
      if (target > 8 && (ext ? 8 + p[2:0] : 16 + p) !== target - 1) begin
        errors++;
        $display("FAIL modulus %0d loaded on the rising edge of fb", target);
      end

      #700 fb = 1'b0;
      #1;
      divide = ext ? 8 + p[2:0] : 16 + p;
      checks++;
      if (divide != target || (ext && p[3]) || ext !== (target < 16)) begin
        errors++;
        $display("FAIL modulus %0d gave ext %b p %b", target, ext, p);
      end
    end
    // held divider: the first restart modulus goes straight through until the first fb fall, which
    // loads the second, and the accumulator's modulus follows from the next fall
    div_rst = 1'b1;
    modulus = 5'd24;
    first = 5'd16;
    second = 5'd23;
    #1;
    checks++;
    if (ext !== 1'b0 || p !== 4'd0) begin
      errors++;
      $display("FAIL held divider gave ext %b p %b, not the first restart modulus 16", ext, p);
    end
    first = 5'd8;
    #1 div_rst = 1'b0;
    #100 fb = 1'b1;
    #1;
    checks++;
    if (ext !== 1'b1 || p !== 4'd0) begin
      errors++;
      $display("FAIL released divider gave ext %b p %b for 8 before its first fb fall", ext, p);
    end
    #700 fb = 1'b0;
    #1 second = 5'd12;
    #1;
    checks++;
    if (ext !== 1'b0 || p !== 4'd7) begin
      errors++;
      $display("FAIL first fb fall gave ext %b p %b, not the second restart modulus 23", ext, p);
    end
    modulus = 5'd20;
    #100 fb = 1'b1;
    #700 fb = 1'b0;
    #1 modulus = 5'd25;
    #1;
    checks++;
    if (ext !== 1'b0 || p !== 4'd4) begin
      errors++;
      $display("FAIL register after the restart gave ext %b p %b, not the 20 loaded at fb fall", ext, p);
    end

    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
