`timescale 1ps/1fs

// Event-driven DCO, divider and retime flop of the settling run. Every number comes from
// plant.vh, which the loop bench writes from the block benches run at the same corner.
module settle_plant (
  input  logic       ref_clk,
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

  // the logic's fine code is its reset value until the first ckr edge, so the preset code runs the ring until then
  logic started;
  initial started = 1'b0;
  always @(posedge ckr) started <= 1'b1;

  function automatic integer active_code(input integer code);
    active_code = started ? code : FINE_CENTER;
  endfunction

  function automatic real tuned_period(input integer code);
    tuned_period = scale * (PERIOD_A0 + PERIOD_A1 * code + PERIOD_A2 * code * code);
  endfunction

  // ring, started at the first reference edge so that the first fb lags it by FIRST_LAG_PS
  real lead_ps;
  integer launch_edges;
  initial begin
    dco = 1'b0;
    edges = 0;
    scale = START_SCALE;
    last_edge_ps = 0.0;
    lead_ps = FIRST_LAG_PS - DIVIDER_DELAY_PS;
    launch_edges = $rtoi(lead_ps / tuned_period(FINE_CENTER));
    @(posedge ref_clk);
    #(lead_ps - launch_edges * tuned_period(FINE_CENTER));
    forever begin
      dco = 1'b1;
      edges = edges + 1;
      last_edge_ps = $realtime;
      #(tuned_period(active_code(fine_code)) / 2.0);
      dco = 1'b0;
      #(tuned_period(active_code(fine_code)) / 2.0);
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
    modulus = 0;
    #1 modulus = launch_edges + 1;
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
