`timescale 1ps/1fs

module vinsco_modulus (
  input  logic       fb,
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       div_rst,
  input  logic [4:0] modulus_next,
  input  logic [4:0] restart_first,
  input  logic [4:0] restart_second_next,
  input  logic signed [7:0] moves_sent_late,
  output logic signed [7:0] moves_at_fb,
  output logic [3:0] p,
  output logic       ext
);

  logic [3:0] p_held;
  logic       ext_held;
  logic       bypass;
  logic [4:0] bypass_sel;
  logic [4:0] loaded_sel;

  // the first restart modulus is encoded ahead of the output select, so that only an and-or select
  // lies between the falling fb edge that clears bypass and the divider's p and ext
  (* keep *) logic [3:0] p_first;
  (* keep *) logic       ext_first;

  // wake moves: each fb fall takes up to seven of the periods sent and not yet taken, off the next
  // modulus. moves_sent_late crosses from ckr unsynchronised, which holds only while the wake's frozen loop
  // sends them. a count caught a division late delays its move by a division, which the controller's
  // measurement allows for.
  logic signed [7:0] moves_taken;
  logic signed [7:0] moves_in_fb;
  logic signed [7:0] moves_due;
  logic signed [3:0] move_now;

  assign moves_due = moves_sent_late - moves_taken;
  assign move_now  = (moves_due > 8'sd7) ? 4'sd7 : (moves_due < -8'sd7) ? -4'sd7 : 4'(moves_due);

  // {ext, p} of a modulus less a move, clamped to the divider's 8 to 31
  function automatic logic [4:0] divider_code(input logic [4:0] modulus, input int move);
    logic signed [6:0] moved;
    logic [4:0]        loaded;
    moved  = $signed({2'b0, modulus}) - 7'(move);
    loaded = (moved < 7'sd8) ? 5'd8 : (moved > 7'sd31) ? 5'd31 : 5'(moved);
    return (loaded >= 5'd16) ? {1'b0, loaded[3:0]} : {2'b10, loaded[2:0]};
  endfunction

  // the moved moduli are encoded ahead, one entry for each move of -7 to 7, on the rising ref edge
  // from the values that the accumulator's modulus and the second restart modulus take at the next ckr
  // edge. every input of those values is registered on ckr (or, for the word, on the falling ref edge),
  // and ckr rises 27 to 309 ps after ref, so from each ref edge on the entries hold the codes of the
  // moduli that the coming ckr edge loads, less their moves, and the fall of fb only selects an entry by
  // the move that it takes. in lock fb falls 0.67 ns or more after its own rise, which comes no earlier
  // than ref, so after ckr, where the entries equal the codes of the registered moduli. a fall between
  // ref and ckr, which comes only while the loop is not locked, takes the coming modulus, and the
  // bit-exact model follows (ref_edge). loaded on ckr itself, the entries launched behind ckr's 0.29 ns
  // clock tree and ckr's 0.28 ns spread, and the select missed the fall by 0.26 ns at slow after routing
  // (the flow's failure notes).
  logic [4:0] modulus_codes [15];
  logic [4:0] restart_codes [15];

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < 15; k++) begin
        modulus_codes[k] <= divider_code(5'd16, k - 7);
        restart_codes[k] <= divider_code(5'd16, k - 7);
      end
    end else begin
      for (int k = 0; k < 15; k++) begin
        modulus_codes[k] <= divider_code(modulus_next, k - 7);
        restart_codes[k] <= divider_code(restart_second_next, k - 7);
      end
    end
  end

  // the divider's first division after a release is fixed at 9 edges. while it runs there is no fb
  // fall to load the register, so the first restart modulus goes straight through, and that first
  // fall loads the second one. the accumulator's modulus follows from the next fall on.
  // the select is an and-or of the entries under a one-hot of the move and bypass, both settled long
  // before the fall, so that only the and-or tree follows the entries (a chain of if's became a
  // priority chain of eight gates)
  logic [14:0] take_modulus;
  logic [14:0] take_restart;
  logic [4:0]  loaded_code;

  always_comb begin
    loaded_code = '0;
    for (int k = 0; k < 15; k++) begin
      take_modulus[k] = (move_now == 4'(k - 7)) & ~bypass;
      take_restart[k] = (move_now == 4'(k - 7)) & bypass;
      loaded_code     = loaded_code | ({5{take_modulus[k]}} & modulus_codes[k])
                                    | ({5{take_restart[k]}} & restart_codes[k]);
    end
  end

  always_ff @(negedge fb or negedge rst_n) begin
    if (!rst_n) begin
      ext_held <= 1'b0;
      p_held   <= 4'd0;
    end else begin
      ext_held <= loaded_code[4];
      p_held   <= loaded_code[3:0];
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
