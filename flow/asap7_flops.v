// zero-delay model of the one flop the flow maps to, for activity runs of the gate netlist.
// The kit's model samples delayed copies of its pins that only a timing simulator drives.
`timescale 1ps/1fs

module DFFASRHQNx1_ASAP7_75t_R (QN, D, RESETN, SETN, CLK);
  output reg QN;
  input D, RESETN, SETN, CLK;

  always @(posedge CLK or negedge RESETN or negedge SETN) begin
    if (!RESETN)    QN <= 1'b1;
    else if (!SETN) QN <= 1'b0;
    else            QN <= ~D;
  end
endmodule
