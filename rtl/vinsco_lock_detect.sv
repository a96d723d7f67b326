`timescale 1ps/1fs

module vinsco_lock_detect (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               arm,
  input  logic [5:0]         code,
  input  logic signed [15:0] e,
  input  logic [13:0]        k_gain,
  output logic               locked,
  output logic               lost
);

  localparam int LOCK_CYCLES      = 64;
  localparam int SATURATED_CYCLES = 4;
  localparam int WIDE_CYCLES      = 16;
  localparam int LOCK_LIMIT       = 2 << 8;
  localparam int CODE_MAX         = 63;

  logic [15:0] magnitude;
  logic        settled;
  logic        saturated;
  logic        wide;
  logic [6:0]  settled_count;
  logic [2:0]  saturated_count;
  logic [4:0]  wide_count;
  logic        lose;

  assign magnitude = e[15] ? 16'(-e) : 16'(e);
  assign saturated = (code == 6'd0) || (code == 6'(CODE_MAX));
  assign settled   = (magnitude < 16'(LOCK_LIMIT)) && !saturated;
  // |e| > (64 - K) / 4, both sides times four, in Q.8
  assign wide      = {magnitude, 2'b00} > (18'(64 << 8) - 18'(k_gain));

  assign lose = (saturated && saturated_count == 3'(SATURATED_CYCLES - 1)) ||
                (wide && wide_count == 5'(WIDE_CYCLES - 1));

  // lost pulses for one cycle when a held lock is lost
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      settled_count   <= '0;
      saturated_count <= '0;
      wide_count      <= '0;
      locked          <= 1'b0;
      lost            <= 1'b0;
    end else if (!arm) begin
      settled_count   <= '0;
      saturated_count <= '0;
      wide_count      <= '0;
      locked          <= 1'b0;
      lost            <= 1'b0;
    end else begin
      settled_count   <= (!settled || lose) ? '0 :
                         (settled_count == 7'(LOCK_CYCLES)) ? settled_count : settled_count + 1'b1;
      saturated_count <= !saturated ? '0 : lose ? '0 : saturated_count + 1'b1;
      wide_count      <= !wide ? '0 : lose ? '0 : wide_count + 1'b1;
      lost            <= locked && lose;
      if (lose)                                                 locked <= 1'b0;
      else if (settled && settled_count == 7'(LOCK_CYCLES - 1)) locked <= 1'b1;
    end
  end

endmodule
