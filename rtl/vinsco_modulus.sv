`timescale 1ps/1fs

module vinsco_modulus (
  input  logic       fb,
  input  logic       rst_n,
  input  logic       div_rst,
  input  logic [4:0] modulus,
  output logic [3:0] p,
  output logic       ext
);

  logic [3:0] p_held;
  logic       ext_held;
  logic       bypass;

  // modulus crosses from the ckr domain without a synchroniser. in lock ckr rises at most 0.2 ns
  // after ref and fb falls four or more dco periods after its own rise, so modulus is settled here.
  always_ff @(negedge fb or negedge rst_n) begin
    if (!rst_n) begin
      ext_held <= 1'b0;
      p_held   <= 4'd0;
    end else if (modulus >= 5'd16) begin
      ext_held <= 1'b0;
      p_held   <= modulus[3:0];
    end else begin
      ext_held <= 1'b1;
      p_held   <= {1'b0, modulus[2:0]};
    end
  end

  // While the divider is held, and until its first fb fall after release, there is no fb edge to
  // load the register, so the divider takes the modulus straight from the accumulator.
  logic held;
  assign held = div_rst | ~rst_n;

  always_ff @(negedge fb or posedge held) begin
    if (held) bypass <= 1'b1;
    else      bypass <= 1'b0;
  end

  assign ext = !bypass          ? ext_held :
               (modulus >= 5'd16) ? 1'b0 : 1'b1;
  assign p   = !bypass          ? p_held :
               (modulus >= 5'd16) ? modulus[3:0] : {1'b0, modulus[2:0]};

endmodule
