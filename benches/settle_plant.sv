`timescale 1ps/1fs

// Event-driven DCO, divider and retime flop of the settling run. Every number comes from
// plant.vh, which the loop bench writes from the block benches run at the same corner.
module settle_plant (
  input  logic       ref_clk,
  input  logic [4:0] band,
  input  logic [8:0] fine_code,
  input  logic [3:0] p,
  input  logic       ext,
  input  logic       div_rst,
  output logic       fb,
  output logic       ckr,
  output logic       dco
);
  `include "plant.vh"

  real scale;
  real last_edge_ps;
  integer edges;
  integer count;
  integer modulus;
  logic ref_late;

  // The ring runs at the codes the logic drives from reset on. The fit covers the corner's band, and
  // the reset codes have their own measured period. Any other pair has no period, so the run stops.
  function automatic real tuned_period(input integer band_code, input integer code);
    if (band_code == BAND)
      tuned_period = scale * (PERIOD_A0 + PERIOD_A1 * code + PERIOD_A2 * code * code);
    else if (band_code == RESET_BAND && code == RESET_FINE)
      tuned_period = scale * RESET_PERIOD_PS;
    else begin
      $display("settle_plant: no period for band %0d, fine code %0d", band_code, code);
      $fatal(1);
    end
  endfunction

  // ring, started LAUNCH_PS after the first reference edge. Its LAUNCH_EDGES-th edge ends the first
  // division, where the bench wants the first fb.
  // The logic changes the codes at ckr, CLK_TO_Q_PS after a rising edge, so the rest of that half period
  // runs at the new codes. The ring re-reads them 1 fs later to come after the logic's update.
  real opening;
  initial begin
    dco = 1'b0;
    edges = 0;
    scale = START_SCALE;
    last_edge_ps = 0.0;
    @(posedge ref_clk);
    #(LAUNCH_PS);
    forever begin
      dco = 1'b1;
      edges = edges + 1;
      last_edge_ps = $realtime;
      opening = tuned_period(band, fine_code);
      #(CLK_TO_Q_PS + 0.001);
      #((0.5 - (CLK_TO_Q_PS + 0.001) / opening) * tuned_period(band, fine_code));
      dco = 1'b0;
      #(tuned_period(band, fine_code) / 2.0);
    end
  end

  // frequency step
  initial begin
    #(STEP_AT_PS);
    scale = START_SCALE / (1.0 + STEP_PPM * 1.0e-6);
  end

  // divider: like the transistor divider, it takes p and ext at each division boundary for the
  // division that starts there
  initial begin
    fb = 1'b0;
    count = 0;
    modulus = LAUNCH_EDGES;
  end

  always @(posedge dco) begin
    if (div_rst) begin
      count = 0;
      modulus = RESTART_EDGES;
    end else begin
      count = count + 1;
      if (count == modulus) begin
        fb <= #(DIVIDER_DELAY_PS) 1'b1;
        fb <= #(DIVIDER_DELAY_PS + FB_WIDTH_PS) 1'b0;
        count = 0;
        modulus = ext ? 8 + p[2:0] : 16 + p;
      end
    end
  end

  // retime flop: ref is sampled SETUP_PS before each rising ring edge
  always @(ref_clk) ref_late <= #(SETUP_PS) ref_clk;

  initial ckr = 1'b0;
  always @(posedge dco) ckr <= #(CLK_TO_Q_PS) ref_late;
endmodule
