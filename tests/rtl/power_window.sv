`timescale 1ps/1fs

module power_window #(
  parameter int CYCLES = 200
);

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

  // the gate netlist beside the RTL, on the same inputs
  vinsco_logic_gates gates (
    .ref_clk   (tb_logic_plant.ref_clk),
    .ckr       (tb_logic_plant.ckr),
    .done      (tb_logic_plant.done),
    .fb        (tb_logic_plant.fb),
    .q         (tb_logic_plant.q),
    .rst_n     (tb_logic_plant.rst_n),
    .standby   (tb_logic_plant.standby),
    .reg_sel   (tb_logic_plant.reg_sel),
    .reg_we    (tb_logic_plant.reg_we),
    .reg_addr  (tb_logic_plant.reg_addr),
    .reg_wdata (tb_logic_plant.reg_wdata),
    .reg_rdata (reg_rdata),
    .band      (band),
    .fine      (fine),
    .dco_en    (dco_en),
    .p         (p),
    .ext       (ext),
    .div_rst   (div_rst),
    .locked    (locked),
    .lol       (lol),
    .cal_err   (cal_err)
  );

  string path;
  bit    open = 1'b0;
  int    mismatches = 0;

  // outputs compared 1 ns after each ref edge, once every clock has settled them
  always @(posedge tb_logic_plant.ref_clk) begin
    #(1000.0);
    if (open && {reg_rdata, band, fine, dco_en, p, ext, div_rst, locked, lol, cal_err} !==
        {tb_logic_plant.reg_rdata, tb_logic_plant.band, tb_logic_plant.fine, tb_logic_plant.dco_en,
         tb_logic_plant.p, tb_logic_plant.ext, tb_logic_plant.div_rst, tb_logic_plant.locked,
         tb_logic_plant.lol, tb_logic_plant.cal_err})
      mismatches++;
  end

  // dump the netlist over a stretch of steady lock, then end the run
  initial begin
    if (!$value$plusargs("vcd=%s", path)) path = "logic.vcd";
    wait (tb_logic_plant.locked === 1'b1);
    repeat (16) @(posedge tb_logic_plant.ref_clk);
    open = 1'b1;
    $dumpfile(path);
    $dumpvars(0, gates);
    repeat (CYCLES) @(posedge tb_logic_plant.ref_clk);
    if (tb_logic_plant.locked !== 1'b1 || tb_logic_plant.lol !== 1'b0) $display("FAIL lock lost in the power window");
    $display("power_window_cycles = %0d", CYCLES);
    $display("power_window_mismatches = %0d", mismatches);
    $finish;
  end

endmodule
