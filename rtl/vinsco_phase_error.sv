`timescale 1ps/1fs

module vinsco_phase_error (
  input  logic                ckr,
  input  logic                rst_n,
  input  logic [4:0]          code,
  input  logic [12:0]         setpoint,
  input  logic [12:0]         k_gain,
  input  logic [20:0]         residue,
  input  logic                whole_word,
  output logic signed [14:0]  e
);

  localparam int RESIDUE_FRAC = 20;
  localparam int TRIM_WAIT    = 6;

  logic [33:0]       kr_product;
  logic [12:0]       kr;
  logic [13:0]       offset_exact;
  logic [13:0]       offset;
  logic [12:0]       setpoint_last;
  logic [2:0]        trim_age;
  logic signed [8:0] trim;
  logic signed [8:0] trim_next;

  // k r for the next edge
  assign kr_product = k_gain * residue;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) kr <= '0;
    else        kr <= 13'((kr_product + 34'(1 << (RESIDUE_FRAC - 1))) >> RESIDUE_FRAC);
  end

  // e in Q6.8 lsb; the offset comes from registers alone, ahead of done. at a whole word K r stands
  // nearly still, and the loop would rest toggling between two codes at a duty set by whatever residue
  // the accumulator holds, which at ss put 16-cycle windows up to 141 ppm (design review Z4). so a
  // trim of at most half an lsb, taken once, puts the offset on a whole lsb and the loop rests in the
  // middle of a TDC step. the trim is held, not the rounding: the residue's one-lsb dither then moves
  // the offset smoothly, never by a whole lsb at a rounding boundary, and a wrap of the accumulator
  // still moves it by exactly K beside the divider's extra period. the trim is taken TRIM_WAIT edges
  // after the word turns whole, once K r follows the frozen accumulator, and is dropped at a
  // fractional word or a new setpoint (K learnt again, or wake mode).
  assign offset_exact = setpoint + kr;
  assign trim_next    = offset_exact[7] ? $signed({1'b0, ~offset_exact[7:0]}) + 9'sd1
                                        : -$signed({1'b0, offset_exact[7:0]});
  assign offset       = 14'($signed({1'b0, offset_exact}) + 15'(trim));
  assign e            = $signed({2'b00, code, 8'b0}) - $signed({1'b0, offset});

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      setpoint_last <= '0;
      trim_age      <= '0;
      trim          <= '0;
    end else begin
      setpoint_last <= setpoint;
      if (!whole_word || setpoint != setpoint_last) begin
        trim_age <= '0;
        trim     <= '0;
      end else if (trim_age != 3'(TRIM_WAIT + 1)) begin
        trim_age <= trim_age + 3'd1;
        if (trim_age == 3'(TRIM_WAIT)) trim <= trim_next;
      end
    end
  end

endmodule
