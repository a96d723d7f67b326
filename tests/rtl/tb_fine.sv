`timescale 1ps/1fs

module tb_fine;

  logic               ckr = 1'b0;
  logic               rst_n = 1'b1;
  logic signed [45:0] steer = '0;
  logic [8:0]         fine_center = 9'd0;
  logic               loop_en = 1'b0;
  logic               dither_en = 1'b0;
  logic [8:0]         fine_code;
  logic [255:0]       fine;
  int                 errors = 0;
  int                 checks = 0;

  vinsco_dco_code dut (
    .ckr(ckr), .rst_n(rst_n), .steer(steer), .fine_center(fine_center),
    .loop_en(loop_en), .dither_en(dither_en), .fine_code(fine_code), .fine(fine)
  );

  task automatic tick();
    #1000 ckr = 1'b1;
    #1000 ckr = 1'b0;
  endtask

  task automatic check_thermometer(input int expected, input string label);
    checks++;
    if (fine_code !== 9'(expected)) begin
      errors++;
      $display("FAIL %s: fine_code %0d, expected %0d", label, fine_code, expected);
    end
    for (int i = 0; i < 256; i++) begin
      if (fine[i] !== (i < expected)) begin
        errors++;
        $display("FAIL %s: fine[%0d] = %b at fine_code %0d", label, i, fine[i], expected);
        break;
      end
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    check_thermometer(128, "reset");

    // every code with the loop open
    for (int center = 0; center <= 511; center++) begin
      fine_center = 9'(center);
      tick();
      check_thermometer(center > 256 ? 256 : center, "open loop");
    end

    // sign: a positive steer lowers the code
    loop_en = 1'b1;
    fine_center = 9'd128;
    steer = 46'sd25 <<< 27;
    tick();
    check_thermometer(128 - 25, "positive steer");
    steer = -(46'sd25 <<< 27);
    tick();
    check_thermometer(128 + 25, "negative steer");

    // clamps
    steer = 46'sd300 <<< 27;
    tick();
    check_thermometer(0, "low clamp");
    steer = -(46'sd300 <<< 27);
    tick();
    check_thermometer(256, "high clamp");

    // dither: a steer of -1/4 unit must give 128 three times in four and 129 once
    dither_en = 1'b1;
    steer = -(46'sd1 <<< 25);
    begin
      int total, low, high;
      total = 0;
      low = 0;
      high = 0;
      for (int m = 0; m < 1024; m++) begin
        tick();
        total += fine_code;
        if (fine_code == 128) low++;
        else if (fine_code == 129) high++;
      end
      checks++;
      if (low + high != 1024 || total != 1024 * 128 + 256) begin
        errors++;
        $display("FAIL quarter steer: %0d at 128, %0d at 129, total %0d", low, high, total);
      end
    end

    // dither keeps the clamps and never passes them
    steer = 46'sd300 <<< 27;
    repeat (4) tick();
    check_thermometer(0, "low clamp, dither on");
    steer = -(46'sd300 <<< 27);
    repeat (4) tick();
    check_thermometer(256, "high clamp, dither on");

    // dither off again: rounded steer, residual cleared
    dither_en = 1'b0;
    steer = (46'sd25 <<< 27) - (46'sd1 <<< 25);
    tick();
    check_thermometer(128 - 25, "positive steer after dither");
    checks++;
    if (dut.residual !== '0) begin
      errors++;
      $display("FAIL residual %0d with dither off", dut.residual);
    end

    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
