`timescale 1ps/1fs

module tb_reset;

  logic         ref_clk = 1'b0;
  logic         ckr = 1'b0;
  logic         done = 1'b0;
  logic         fb = 1'b0;
  logic [63:0]  q = 64'h0000_0000_ffff_ffff;
  logic         rst_n = 1'b1;
  logic         standby = 1'b0;
  logic         reg_sel = 1'b0;
  logic         reg_we = 1'b0;
  logic [3:0]   reg_addr = 4'h0;
  logic [31:0]  reg_wdata = 32'h0;
  logic [31:0]  reg_rdata;
  logic [4:0]   band;
  logic [255:0] fine;
  logic         dco_en;
  logic [3:0]   p;
  logic         ext;
  logic         div_rst;
  logic         locked;
  logic         lol;
  logic         cal_err;
  int           unknowns = 0;
  int           checks = 0;

  vinsco_logic dut (.*);

  task automatic check(input string label);
    checks++;
    if ($isunknown({reg_rdata, band, fine, dco_en, p, ext, div_rst, locked, lol, cal_err})) begin
      unknowns++;
      $display("FAIL %s: unknown output reg_rdata %h band %b fine %h dco_en %b p %b ext %b div_rst %b locked %b lol %b cal_err %b",
               label, reg_rdata, band, fine, dco_en, p, ext, div_rst, locked, lol, cal_err);
    end
  endtask

  // one reference cycle: ckr follows ref while the ring runs, fb and done follow ckr
  task automatic cycle();
    ref_clk = 1'b1;
    #100  if (dco_en) ckr = 1'b1;
    #200  if (dco_en) fb = 1'b1;
    #800  fb = 1'b0;
    #300  done = 1'b1;
    #600  ref_clk = 1'b0;
    #100  ckr = 1'b0;
    #1000 done = 1'b0;
    #400  if (dco_en) fb = 1'b1;
    #300  fb = 1'b0;
    #200;
  endtask

  task automatic access(input bit write, input int address, input int data);
    reg_sel = 1'b1;
    reg_we = write;
    reg_addr = 4'(address);
    reg_wdata = 32'(data);
  endtask

  initial begin
    // asserted with no clock edge yet
    #1 rst_n = 1'b0;
    #1 check("in reset before any clock");

    repeat (3) begin
      cycle();
      check("in reset with clocks");
    end

    // released: word, then enable with spread and dither, then status reads, standby and wake
    rst_n = 1'b1;
    for (int m = 0; m < 400; m++) begin
      q = (m % 3 == 0) ? 64'h0000_0000_00ff_ffff : ((m % 3 == 1) ? 64'h0000_ffff_ffff_ffff : 64'hffff_ffff_ffff_ffff);
      reg_sel = 1'b0;
      reg_we = 1'b0;
      if (m == 4)       access(1'b1, 1, 20 << 20);
      else if (m == 5)  access(1'b1, 0, 7);
      else if (m % 16 == 9) access(1'b0, m % 8, 0);
      standby = (m >= 300 && m < 340);
      cycle();
      check($sformatf("cycle %0d after reset", m));
    end

    $display("checks = %0d", checks);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
