`timescale 1ps/1fs

module vinsco_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic [1:0] stages;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) stages <= '0;
    else        stages <= {stages[0], d};
  end

  assign q = stages[1];

endmodule
