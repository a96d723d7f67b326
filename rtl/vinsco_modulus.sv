`timescale 1ps/1fs

module vinsco_modulus (
  input  logic       fb,
  input  logic       rst_n,
  input  logic       div_rst,
  input  logic [4:0] modulus,
  input  logic [4:0] restart_first,
  input  logic [4:0] restart_second,
  output logic [3:0] p,
  output logic       ext
);

  logic [4:0] next_modulus;
  logic [3:0] p_held;
  logic       ext_held;
  logic       bypass;
  logic       loaded;

  // the first restart modulus is encoded ahead of the output select, so that only an and-or select
  // lies between the falling fb edge that clears bypass and the divider's p and ext
  (* keep *) logic [3:0] p_first;
  (* keep *) logic       ext_first;

  // the divider's first division after a release is fixed at 9 edges. while it runs there is no fb
  // fall to load the register, so the first restart modulus goes straight through, and that first
  // fall loads the second one. the accumulator's modulus follows from the next fall on.
  assign next_modulus = bypass ? restart_second : modulus;

  // modulus crosses from the ckr domain without a synchroniser. in lock ckr rises at most 0.2 ns
  // after ref and fb falls four or more dco periods after its own rise, so modulus is settled here.
  always_ff @(negedge fb or negedge rst_n) begin
    if (!rst_n) begin
      ext_held <= 1'b0;
      p_held   <= 4'd0;
    end else if (next_modulus >= 5'd16) begin
      ext_held <= 1'b0;
      p_held   <= next_modulus[3:0];
    end else begin
      ext_held <= 1'b1;
      p_held   <= {1'b0, next_modulus[2:0]};
    end
  end

  logic held;
  assign held = div_rst | ~rst_n;

  always_ff @(negedge fb or posedge held) begin
    if (held) bypass <= 1'b1;
    else      bypass <= 1'b0;
  end

  // loaded is the complement of bypass in a flop of its own, so each select leg takes a flop output
  // without an inverter after the falling fb
  always_ff @(negedge fb or posedge held) begin
    if (held) loaded <= 1'b0;
    else      loaded <= 1'b1;
  end

  assign ext_first = restart_first < 5'd16;
  assign p_first   = ext_first ? {1'b0, restart_first[2:0]} : restart_first[3:0];

  assign ext = (bypass & ext_first) | (loaded & ext_held);
  assign p   = ({4{bypass}} & p_first) | ({4{loaded}} & p_held);

endmodule
