`timescale 1ps/1fs

module tb_modulus;

  logic       fb = 1'b0;
  logic       rst_n = 1'b1;
  logic       div_rst = 1'b0;
  logic [4:0] modulus = 5'd16;
  logic [4:0] first = 5'd16;
  logic [4:0] second = 5'd23;
  logic signed [7:0] moves_sent = '0;
  logic signed [7:0] moves_at_fb;
  logic [3:0] p;
  logic       ext;
  int         errors = 0;
  int         checks = 0;
  int         divide;

  logic       ref_clk = 1'b0;

  // the moved moduli are registered on the rising ref edge from the values that modulus and second
  // take at the next ckr edge; a fast ref_clk here makes each entry follow them within 10 ps, well
  // before any fb fall of this bench
  always #5 ref_clk = ~ref_clk;

  vinsco_modulus dut (.fb(fb), .ref_clk(ref_clk), .rst_n(rst_n), .div_rst(div_rst), .modulus_next(modulus),
                     .restart_first(first), .restart_second_next(second), .moves_sent_late(moves_sent),
                     .moves_at_fb(moves_at_fb), .p(p), .ext(ext));

  function automatic int divided();
    return ext ? 8 + p[2:0] : 16 + p;
  endfunction

  // one fb pulse: the moves held at its rise and the division loaded at its fall
  task automatic pulse(input int wanted, input int held_moves, input string label);
    #100 fb = 1'b1;
    #1;
    checks++;
    if (moves_at_fb !== 8'(held_moves)) begin
      errors++;
      $display("FAIL %s: moves_at_fb %0d at the rise, expected %0d", label, moves_at_fb, held_moves);
    end
    #300 fb = 1'b0;
    #1;
    checks++;
    if (divided() != wanted) begin
      errors++;
      $display("FAIL %s: divide by %0d after the fall, expected %0d", label, divided(), wanted);
    end
  endtask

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

    // moves: a fall takes up to 7 of those sent and not yet taken off the modulus it loads, once each
    // however many falls follow, and they show at the rise after the next fall
    modulus = 5'd20;
    pulse(20, 0, "no move");
    moves_sent = 8'sd3;
    pulse(17, 0, "3 periods sent");
    pulse(20, 0, "second fall after the same edge");
    pulse(20, 3, "fb edge with the move");
    moves_sent = 8'sd13;
    pulse(13, 3, "10 periods sent, first fall");
    pulse(17, 3, "10 periods sent, second fall");
    pulse(20, 10, "third fall after 10 periods");
    pulse(20, 13, "fb edge with all 13 periods");
    moves_sent = -8'sd7;
    pulse(27, 13, "20 periods back, first fall");
    pulse(27, 13, "20 periods back, second fall");
    pulse(26, 6, "20 periods back, third fall");
    pulse(20, -1, "20 periods back, fourth fall");
    pulse(20, -7, "fb edge after 20 periods back");

    // the 8-bit counts wrap together: 126 periods at 7 a fall, then 12 more across the wrap
    moves_sent = 8'sd119;
    for (int m = 0; m < 18; m++) pulse(13, (m < 2) ? -7 : -7 + 7 * (m - 1), "126 periods at 7 a fall");
    pulse(20, 112, "after 126 periods");
    moves_sent = -8'sd125;
    pulse(13, 119, "12 periods across the wrap, first fall");
    pulse(15, 119, "12 periods across the wrap, second fall");
    pulse(20, 126, "after the wrap");
    pulse(20, -125, "fb edge across the wrap");

    // the loaded modulus clamps at 8 and 31, and the move is counted whole
    modulus = 5'd10;
    moves_sent = -8'sd120;
    pulse(8, -125, "bottom clamp");
    modulus = 5'd28;
    moves_sent = -8'sd126;
    pulse(31, -125, "top clamp");
    pulse(28, -120, "after the top clamp");

    // the divider reset clears the counts at once, and the first fall after the release takes the
    // moves off the second restart modulus
    div_rst = 1'b1;
    #1;
    checks++;
    if (moves_at_fb !== '0 || dut.moves_taken !== '0) begin
      errors++;
      $display("FAIL divider reset left moves_at_fb %0d and %0d taken", moves_at_fb, dut.moves_taken);
    end
    moves_sent = '0;
    first = 5'd16;
    second = 5'd23;
    #1 div_rst = 1'b0;
    moves_sent = 8'sd2;
    #1;
    checks++;
    if (divided() != 16) begin
      errors++;
      $display("FAIL released divider with moves sent gave %0d, not the first restart modulus 16", divided());
    end
    pulse(21, 0, "second restart modulus less 2 periods");
    pulse(28, 0, "accumulator's modulus after the restart");
    pulse(28, 2, "fb edge with the restart's move");

    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
