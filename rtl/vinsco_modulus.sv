`timescale 1ps/1fs

module vinsco_modulus (
  input  logic       fb,
  input  logic       rst_n,
  input  logic       div_rst,
  input  logic [4:0] modulus,
  input  logic [4:0] restart_first,
  input  logic [4:0] restart_second,
  input  logic signed [7:0] moves_sent_late,
  output logic signed [7:0] moves_at_fb,
  output logic [3:0] p,
  output logic       ext
);

  logic [4:0] next_modulus;
  logic [3:0] p_held;
  logic       ext_held;
  logic       bypass;
  logic [4:0] bypass_sel;
  logic [4:0] loaded_sel;

  // the first restart modulus is encoded ahead of the output select, so that only an and-or select
  // lies between the falling fb edge that clears bypass and the divider's p and ext
  (* keep *) logic [3:0] p_first;
  (* keep *) logic       ext_first;

  // the divider's first division after a release is fixed at 9 edges. while it runs there is no fb
  // fall to load the register, so the first restart modulus goes straight through, and that first
  // fall loads the second one. the accumulator's modulus follows from the next fall on.
  assign next_modulus = bypass ? restart_second : modulus;

  // wake moves: each fb fall takes up to seven of the periods sent and not yet taken, off the next
  // modulus. moves_sent_late crosses from ckr unsynchronised, which holds only while the wake's frozen loop
  // sends them. a count caught a division late delays its move by a division, which the controller's
  // measurement allows for.
  logic signed [7:0] moves_taken;
  logic signed [7:0] moves_in_fb;
  logic signed [7:0] moves_due;
  logic signed [3:0] move_now;
  logic signed [6:0] moved;
  logic [4:0]        loaded_modulus;

  assign moves_due      = moves_sent_late - moves_taken;
  assign move_now       = (moves_due > 8'sd7) ? 4'sd7 : (moves_due < -8'sd7) ? -4'sd7 : 4'(moves_due);
  assign moved          = $signed({2'b0, next_modulus}) - 7'(move_now);
  assign loaded_modulus = (moved < 7'sd8) ? 5'd8 : (moved > 7'sd31) ? 5'd31 : 5'(moved);

  // modulus crosses from the ckr domain without a synchroniser. in lock ckr rises at most 0.2 ns
  // after ref and fb falls four or more dco periods after its own rise, so modulus is settled here.
  always_ff @(negedge fb or negedge rst_n) begin
    if (!rst_n) begin
      ext_held <= 1'b0;
      p_held   <= 4'd0;
    end else if (loaded_modulus >= 5'd16) begin
      ext_held <= 1'b0;
      p_held   <= loaded_modulus[3:0];
    end else begin
      ext_held <= 1'b1;
      p_held   <= {1'b0, loaded_modulus[2:0]};
    end
  end

  logic held;
  assign held = div_rst | ~rst_n;

  // a modulus loaded at a fall sets the division that ends two fb edges later, so the moves inside an
  // fb edge are those taken up to the fall before the last one. they are held from the rising fb,
  // since done comes after the fall at the slow corner.
  always_ff @(negedge fb or posedge held) begin
    if (held) begin
      moves_taken <= '0;
      moves_in_fb <= '0;
    end else begin
      moves_taken <= moves_taken + 8'(move_now);
      moves_in_fb <= moves_taken;
    end
  end

  always_ff @(posedge fb or posedge held) begin
    if (held) moves_at_fb <= '0;
    else      moves_at_fb <= moves_in_fb;
  end

  // bypass sets the register's next modulus; the output select has copies of its own below
  (* keep *) always_ff @(negedge fb or posedge held) begin
    if (held) bypass <= 1'b1;
    else      bypass <= 1'b0;
  end

  // the select after the falling fb: each output bit takes its own pair of flops, bypass_sel as a copy
  // of bypass and loaded_sel as its complement, so each select leg is a flop output with a single load,
  // with no inverter and no buffer tree after the fb edge. with one shared pair the flow's placement
  // put a buffer behind the fanout of five and left the slow corner 0.9 ps or less from its
  // constraint on ext and p (the flow's record of attempts). keep holds the copies apart in synthesis.
  for (genvar i = 0; i < 5; i++) begin : select
    (* keep *) always_ff @(negedge fb or posedge held) begin
      if (held) bypass_sel[i] <= 1'b1;
      else      bypass_sel[i] <= 1'b0;
    end

    (* keep *) always_ff @(negedge fb or posedge held) begin
      if (held) loaded_sel[i] <= 1'b0;
      else      loaded_sel[i] <= 1'b1;
    end
  end

  assign ext_first = restart_first < 5'd16;
  assign p_first   = ext_first ? {1'b0, restart_first[2:0]} : restart_first[3:0];

  assign ext = (bypass_sel[4] & ext_first) | (loaded_sel[4] & ext_held);
  assign p   = (bypass_sel[3:0] & p_first) | (loaded_sel[3:0] & p_held);

endmodule
