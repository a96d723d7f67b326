`timescale 1ps/1fs

module tb_registers;

  logic               ref_clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               reg_sel = 1'b0;
  logic               reg_we = 1'b0;
  logic [3:0]         reg_addr = '0;
  logic [31:0]        reg_wdata = '0;
  logic [31:0]        reg_rdata;
  logic [3:0]         state = 4'd8;
  logic               locked = 1'b1;
  logic               lost = 1'b0;
  logic               cal_err = 1'b0;
  logic               timeout = 1'b1;
  logic [4:0]         band = 5'd21;
  logic [8:0]         fine_code = 9'd200;
  logic [8:0]         fine_center = 9'd131;
  logic [13:0]        k_gain = 14'd12321;
  logic [15:0]        k_inv = 16'd3883;
  logic [15:0]        g_inv = 16'd7777;
  logic signed [36:0] integ = -37'sd64;
  logic [11:0]        count = 12'd555;
  logic               enable;
  logic               spread_en;
  logic               dither_en;
  logic [24:0]        word;
  logic               lol;
  int                 errors = 0;
  int                 checks = 0;

  vinsco_registers dut (.*);

  always #2000 ref_clk = ~ref_clk;

  task automatic expect_value(input logic [31:0] got, input logic [31:0] wanted, input string label);
    checks++;
    if (got !== wanted) begin
      errors++;
      $display("FAIL %s: %h, expected %h", label, got, wanted);
    end
  endtask

  task automatic write_register(input int address, input logic [31:0] data);
    @(negedge ref_clk);
    reg_sel = 1'b1;
    reg_we = 1'b1;
    reg_addr = 4'(address);
    reg_wdata = data;
    @(negedge ref_clk);
    reg_sel = 1'b0;
    reg_we = 1'b0;
  endtask

  // the read data is registered: it appears after the ref edge that samples the strobe
  task automatic read_register(input int address, output logic [31:0] data);
    @(negedge ref_clk);
    reg_sel = 1'b1;
    reg_we = 1'b0;
    reg_addr = 4'(address);
    @(posedge ref_clk);
    #1 data = reg_rdata;
    @(negedge ref_clk);
    reg_sel = 1'b0;
  endtask

  initial begin
    logic [31:0] value;

    #1 rst_n = 1'b0;
    #10;
    expect_value(reg_rdata, 32'h0, "read data in reset");
    expect_value({29'b0, dither_en, spread_en, enable}, 32'h4, "control outputs in reset");
    expect_value({7'b0, word}, 32'd24 << 20, "word in reset");
    #10 rst_n = 1'b1;

    // reset values read back
    read_register(0, value);
    expect_value(value, 32'h4, "control reset value");
    read_register(1, value);
    expect_value(value, 32'h0180_0000, "word reset value");

    // control and word
    write_register(0, 32'hffff_fff3);
    read_register(0, value);
    expect_value(value, 32'h3, "control after writing ones with dither cleared");
    expect_value({29'b0, dither_en, spread_en, enable}, 32'h3, "control outputs");
    write_register(1, 32'hfe12_3456);
    read_register(1, value);
    expect_value(value, 32'h0012_3456, "word keeps 25 bits");
    expect_value({7'b0, word}, 32'h0012_3456, "word output");

    // read-only registers ignore writes
    for (int address = 2; address < 16; address++) write_register(address, 32'hdead_beef);
    read_register(1, value);
    expect_value(value, 32'h0012_3456, "word after writes elsewhere");
    read_register(0, value);
    expect_value(value, 32'h3, "control after writes elsewhere");

    // read-back fields
    read_register(2, value);
    expect_value(value, {24'b0, 1'b1, 1'b0, 1'b0, 1'b1, 4'd8}, "status");
    read_register(3, value);
    expect_value(value, {3'b0, 9'd131, 7'b0, 9'd200, 3'b0, 5'd21}, "codes");
    read_register(4, value);
    expect_value(value, {16'd3883, 2'b0, 14'd12321}, "K");
    read_register(5, value);
    expect_value(value, 32'd7777, "G");
    read_register(6, value);
    expect_value(value, 32'hffff_fffe, "integrator over 32");
    read_register(7, value);
    expect_value(value, 32'd555, "count");
    for (int address = 8; address < 16; address++) begin
      read_register(address, value);
      expect_value(value, 32'h0, $sformatf("unused address %0d", address));
    end

    // loss of lock is sticky until the status is read
    @(negedge ref_clk) lost = 1'b1;
    @(negedge ref_clk) lost = 1'b0;
    repeat (3) @(negedge ref_clk);
    expect_value({31'b0, lol}, 32'h1, "lol held");
    read_register(3, value);
    expect_value({31'b0, lol}, 32'h1, "lol kept by another read");
    read_register(2, value);
    expect_value(value[5], 1'b1, "status shows lol");
    expect_value({31'b0, lol}, 32'h0, "lol cleared by the status read");

    // a loss in the cycle of the read survives it
    @(negedge ref_clk);
    reg_sel = 1'b1;
    reg_we = 1'b0;
    reg_addr = 4'd2;
    lost = 1'b1;
    @(negedge ref_clk);
    reg_sel = 1'b0;
    lost = 1'b0;
    expect_value({31'b0, lol}, 32'h1, "lol set in the cycle of the read");

    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $finish;
  end

endmodule
