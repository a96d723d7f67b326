`timescale 1ps/1fs

module tb_reset;

  logic               ckr = 1'b0;
  logic               done = 1'b0;
  logic               fb = 1'b0;
  logic               rst_n = 1'b1;
  logic [31:0]        q = 32'h0000_ffff;
  logic [24:0]        fcw = {5'd20, 20'd123_457};
  logic [12:0]        setpoint = 13'd2048;
  logic [12:0]        k_gain = 13'd4096;
  logic [15:0]        k_inv = 16'd4096;
  logic [15:0]        kp = 16'd11141;
  logic [15:0]        ki = 16'd328;
  logic [15:0]        g_inv = 16'd12800;
  logic [8:0]         fine_center = 9'd128;
  logic [4:0]         band_in = 5'd9;
  logic               loop_en = 1'b1;
  logic               dither_en = 1'b1;
  logic               div_hold = 1'b0;
  logic [255:0]       fine;
  logic [4:0]         band;
  logic [3:0]         p;
  logic               ext;
  logic               div_rst;
  logic [4:0]         code;
  logic signed [14:0] e;
  logic [8:0]         fine_code;
  logic [4:0]         modulus;
  logic signed [36:0] integ;
  int                 unknowns = 0;
  int                 checks = 0;

  vinsco_loop dut (.*);

  task automatic check(input string label);
    checks++;
    if ($isunknown({fine, band, p, ext, div_rst, code, e, fine_code, modulus, integ})) begin
      unknowns++;
      $display("FAIL %s: unknown output fine %h band %b p %b ext %b div_rst %b code %b e %b fine_code %b modulus %b integ %b",
               label, fine, band, p, ext, div_rst, code, e, fine_code, modulus, integ);
    end
  endtask

  task automatic cycle();
    #100  ckr = 1'b1;
    #200  fb = 1'b1;
    #800  fb = 1'b0;
    #300  done = 1'b1;
    #1000 ckr = 1'b0;
    #1000 done = 1'b0;
    #600;
  endtask

  initial begin
    // asserted with no clock edge yet
    #1 rst_n = 1'b0;
    #1 check("in reset before any clock");

    repeat (3) begin
      cycle();
      check("in reset with clocks");
    end

    rst_n = 1'b1;
    for (int m = 0; m < 40; m++) begin
      q = (m % 3 == 0) ? 32'h0000_0fff : 32'h00ff_ffff;
      cycle();
      check($sformatf("cycle %0d after reset", m));
    end

    $display("checks = %0d", checks);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
