`timescale 1ps/1fs

module vinsco_phase_error (
  input  logic                ckr,
  input  logic                rst_n,
  input  logic [4:0]          code,
  input  logic [12:0]         setpoint,
  input  logic [12:0]         k_gain,
  input  logic [20:0]         residue,
  input  logic [15:0]         k_inv,
  output logic signed [14:0]  e,
  output logic signed [20:0]  phi
);

  localparam int RESIDUE_FRAC = 20;
  localparam int GAIN_FRAC    = 8;
  localparam int PHI_WIDTH    = 21;
  localparam logic signed [33:0] PHI_MAX = (34'sd1 <<< (PHI_WIDTH - 1)) - 34'sd1;
  localparam logic signed [33:0] PHI_MIN = -(34'sd1 <<< (PHI_WIDTH - 1));

  logic [33:0]        kr_product;
  logic [12:0]        kr;
  logic [13:0]        offset;
  logic signed [33:0] e_wide;
  logic signed [33:0] phi_product;
  logic signed [33:0] phi_rounded;

  // k r for the next edge
  assign kr_product = k_gain * residue;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) kr <= '0;
    else        kr <= 13'((kr_product + 34'(1 << (RESIDUE_FRAC - 1))) >> RESIDUE_FRAC);
  end

  assign offset = setpoint + kr;
  assign e      = $signed({2'b00, code, 8'b0}) - $signed({1'b0, offset});

  // normalise to dco periods
  assign e_wide      = e;
  assign phi_product = e_wide * $signed({18'b0, k_inv});
  assign phi_rounded = (phi_product + 34'sd128) >>> GAIN_FRAC;

  assign phi = (phi_rounded > PHI_MAX) ? PHI_MAX[PHI_WIDTH-1:0] :
               (phi_rounded < PHI_MIN) ? PHI_MIN[PHI_WIDTH-1:0] :
                                         phi_rounded[PHI_WIDTH-1:0];

endmodule
