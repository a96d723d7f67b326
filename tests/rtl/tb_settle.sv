`timescale 1ps/1fs

// settle_top in Icarus alone, with an ideal reference and a TDC made of the thresholds in tdc.vh
module tb_settle;
  `include "tdc.vh"

  logic ref_clk = 1'b0;
  logic done = 1'b0;
  logic [63:0] q = '0;
  logic [0:0] dout;
  real ref_time = -1.0e9;
  real lag;
  logic [63:0] word;

  settle_top top (.q_high(q[63:32]), .q_low(q[31:0]), .clocks_in({ref_clk, done}), .dout(dout));

  initial begin
    #(TB_REF_DELAY);
    forever begin
      ref_clk = 1'b1;
      ref_time = $realtime;
      #(TB_REF_PERIOD / 2.0);
      ref_clk = 1'b0;
      #(TB_REF_PERIOD / 2.0);
    end
  end

  // fb leaves inverted, so stop rises TB_STOP_DELAY after a fall of dout
  always @(negedge dout[0]) begin
    #(TB_STOP_DELAY);
    lag = $realtime - ref_time;
    word = ref_clk ? tdc_word(lag) : '0;
    #(TB_DONE_DELAY);
    q = word;
    done = 1'b1;
    #(TB_REF_PERIOD / 8.0);
    done = 1'b0;
  end

  initial begin
    #(TB_STOP);
    $finish;
  end
endmodule
