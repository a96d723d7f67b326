`timescale 1ps/1fs

module vinsco_divide #(
  parameter int NUM_BITS = 24,
  parameter int DEN_BITS = 16,
  parameter int QUO_BITS = 16
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                start,
  input  logic [NUM_BITS-1:0] numerator,
  input  logic [DEN_BITS-1:0] denominator,
  output logic                busy,
  output logic                valid,
  output logic [QUO_BITS-1:0] quotient
);

  localparam int HIGH_BITS  = NUM_BITS - QUO_BITS;
  localparam int COUNT_BITS = $clog2(QUO_BITS + 1);

  logic [QUO_BITS-1:0]   shifter;
  logic [DEN_BITS-1:0]   divisor;
  logic [DEN_BITS:0]     remainder;
  logic [DEN_BITS:0]     shifted;
  logic [COUNT_BITS-1:0] steps;
  logic                  fits;
  logic                  overflow;

  // restoring division over the quotient bits only. the numerator's top bits start as the
  // remainder, so a quotient that cannot fit shows as a top part not below the divisor.
  assign overflow = {{DEN_BITS{1'b0}}, numerator[NUM_BITS-1:QUO_BITS]} >= {{HIGH_BITS{1'b0}}, denominator};
  assign shifted  = {remainder[DEN_BITS-1:0], shifter[QUO_BITS-1]};
  assign fits     = shifted >= {1'b0, divisor};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shifter   <= '0;
      divisor   <= '0;
      remainder <= '0;
      steps     <= '0;
      busy      <= 1'b0;
      valid     <= 1'b0;
      quotient  <= '0;
    end else begin
      valid <= 1'b0;
      if (start && !busy) begin
        if (overflow) begin
          quotient <= '1;
          valid    <= 1'b1;
        end else begin
          shifter   <= numerator[QUO_BITS-1:0];
          divisor   <= denominator;
          remainder <= (DEN_BITS+1)'(numerator[NUM_BITS-1:QUO_BITS]);
          steps     <= COUNT_BITS'(QUO_BITS);
          busy      <= 1'b1;
        end
      end else if (busy) begin
        remainder <= fits ? shifted - {1'b0, divisor} : shifted;
        shifter   <= {shifter[QUO_BITS-2:0], fits};
        steps     <= steps - 1'b1;
        if (steps == COUNT_BITS'(1)) begin
          busy     <= 1'b0;
          valid    <= 1'b1;
          quotient <= {shifter[QUO_BITS-2:0], fits};
        end
      end
    end
  end

endmodule
