`timescale 1ps/1fs

module vinsco_registers (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               reg_sel,
  input  logic               reg_we,
  input  logic [3:0]         reg_addr,
  input  logic [31:0]        reg_wdata,
  output logic [31:0]        reg_rdata,
  input  logic [3:0]         state,
  input  logic               locked,
  input  logic               lost,
  input  logic               cal_err,
  input  logic               timeout,
  input  logic [4:0]         band,
  input  logic [8:0]         fine_code,
  input  logic [8:0]         fine_center,
  input  logic [13:0]        k_gain,
  input  logic [15:0]        k_inv,
  input  logic [15:0]        g_inv,
  input  logic signed [36:0] integ,
  input  logic [11:0]        count,
  output logic               enable,
  output logic               spread_en,
  output logic               dither_en,
  output logic [24:0]        word,
  output logic               lol
);

  localparam logic [3:0] ADDR_CONTROL = 4'h0;
  localparam logic [3:0] ADDR_WORD    = 4'h1;
  localparam logic [3:0] ADDR_STATUS  = 4'h2;
  localparam logic [3:0] ADDR_CODES   = 4'h3;
  localparam logic [3:0] ADDR_K       = 4'h4;
  localparam logic [3:0] ADDR_G       = 4'h5;
  localparam logic [3:0] ADDR_INTEG   = 4'h6;
  localparam logic [3:0] ADDR_COUNT   = 4'h7;

  localparam logic [24:0] WORD_RESET = 25'(24 << 20);

  logic        write;
  logic        read;
  logic [31:0] status;
  logic [31:0] selected;

  assign write = reg_sel && reg_we;
  assign read  = reg_sel && !reg_we;

  // control and word
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable    <= 1'b0;
      spread_en <= 1'b0;
      dither_en <= 1'b1;
      word      <= WORD_RESET;
    end else if (write) begin
      case (reg_addr)
        ADDR_CONTROL: {dither_en, spread_en, enable} <= reg_wdata[2:0];
        ADDR_WORD:    word <= reg_wdata[24:0];
        default: ;
      endcase
    end
  end

  // sticky loss of lock; a loss in the cycle of the read is kept for the next read
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)                                 lol <= 1'b0;
    else if (lost)                              lol <= 1'b1;
    else if (read && reg_addr == ADDR_STATUS)   lol <= 1'b0;
  end

  assign status = {24'b0, timeout, cal_err, lol, locked, state};

  always_comb begin
    case (reg_addr)
      ADDR_CONTROL: selected = {29'b0, dither_en, spread_en, enable};
      ADDR_WORD:    selected = {7'b0, word};
      ADDR_STATUS:  selected = status;
      ADDR_CODES:   selected = {3'b0, fine_center, 7'b0, fine_code, 3'b0, band};
      ADDR_K:       selected = {k_inv, 2'b0, k_gain};
      ADDR_G:       selected = {16'b0, g_inv};
      ADDR_INTEG:   selected = 32'(integ >>> 5);
      ADDR_COUNT:   selected = {20'b0, count};
      default:      selected = '0;
    endcase
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)    reg_rdata <= '0;
    else if (read) reg_rdata <= selected;
  end

endmodule
