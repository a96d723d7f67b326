`timescale 1ps/1fs

module vinsco_fb_counter #(
  parameter int WIDTH = 12
) (
  input  logic             fb,
  input  logic             clear,
  input  logic             window,
  output logic [WIDTH-1:0] count
);

  logic [1:0] window_sync;

  // clear comes from a ref-domain flop and is released while the window is low, so the counter
  // holds zero across the release and the recovery time does not matter
  always_ff @(posedge fb or posedge clear) begin
    if (clear) begin
      window_sync <= '0;
      count       <= '0;
    end else begin
      window_sync <= {window_sync[0], window};
      if (window_sync[1] && count != '1) count <= count + 1'b1;
    end
  end

endmodule
