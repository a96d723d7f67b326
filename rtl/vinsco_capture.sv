`timescale 1ps/1fs

module vinsco_capture (
  input  logic        done,
  input  logic        rst_n,
  input  logic [63:0] q,
  output logic [63:0] word
);

  always_ff @(posedge done or negedge rst_n) begin
    if (!rst_n) word <= '0;
    else        word <= q;
  end

endmodule
