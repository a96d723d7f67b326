`timescale 1ps/1fs

module tb_loop_vectors #(
  parameter longint INTEG_RESET = 0,
  parameter longint FCW_RESET = 0
);

  logic               ref_clk = 1'b0;
  logic               ckr = 1'b0;
  logic               done = 1'b0;
  logic               fb = 1'b0;
  logic               rst_n = 1'b1;
  logic [63:0]        q = '0;
  logic [24:0]        fcw = '0;
  logic [13:0]        setpoint = '0;
  logic [13:0]        k_gain = '0;
  logic [15:0]        k_inv = '0;
  logic [15:0]        kp = '0;
  logic [15:0]        ki = '0;
  logic [15:0]        g_inv = '0;
  logic [8:0]         fine_center = '0;
  logic [4:0]         band_in = '0;
  logic               loop_en = 1'b0;
  logic               dither_en = 1'b0;
  logic               div_hold = 1'b0;
  logic               freeze = 1'b0;
  logic               slew = 1'b0;
  logic               align_request = 1'b0;
  logic signed [4:0]  shift_in = '0;
  logic               integ_load = 1'b0;
  logic signed [23:0] integ_step = '0;
  logic [255:0]       fine;
  logic [4:0]         band;
  logic [3:0]         p;
  logic               ext;
  logic               div_rst;
  logic [5:0]         code;
  logic signed [7:0]  code_moves;
  logic signed [15:0] e;
  logic [8:0]         fine_code;
  logic [4:0]         modulus;
  logic signed [36:0] integ;
  logic [20:0]        r;

  vinsco_loop #(.INTEG_RESET(37'(INTEG_RESET)), .FCW_RESET(25'(FCW_RESET))) dut (.*);

  initial begin
    string  vector_path, result_path;
    int     vectors, results, fields;
    logic [63:0] next_q;
    int     next_loop_en, next_dither_en, next_div_hold, next_freeze;
    int     next_slew, next_align, next_load, fb_pulses;

    if (!$value$plusargs("vectors=%s", vector_path) || !$value$plusargs("results=%s", result_path))
      $fatal(1, "vectors and results plusargs are required");
    vectors = $fopen(vector_path, "r");
    results = $fopen(result_path, "w");
    if (vectors == 0 || results == 0) $fatal(1, "cannot open %s or %s", vector_path, result_path);

    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    while (!$feof(vectors)) begin
      fields = $fscanf(vectors, "%h %h %h %h %h %h %h %h %h %h %d %d %d %d %d %d %h %d %h %d\n", next_q, fcw,
                       setpoint, k_gain, k_inv, kp, ki, g_inv, fine_center, band_in, next_loop_en, next_dither_en,
                       next_div_hold, next_freeze, next_slew, next_align, shift_in, next_load, integ_step,
                       fb_pulses);
      if (fields != 20) break;
      loop_en = next_loop_en[0];
      dither_en = next_dither_en[0];
      div_hold = next_div_hold[0];
      freeze = next_freeze[0];
      slew = next_slew[0];
      align_request = next_align[0];
      integ_load = next_load[0];

      // conversion of the previous reference edge
      q = next_q;
      #200 done = 1'b1;
      #1000 done = 1'b0;

      // the reference edge 50 ps before ckr, then zero, one or two fb pulses a ckr period
      #950 ref_clk = 1'b1;
      #50 ckr = 1'b1;
      if (fb_pulses == 0) begin
        #900;
      end else if (fb_pulses == 1) begin
        #100 fb = 1'b1;
        #700 fb = 1'b0;
        #100;
      end else begin
        #100 fb = 1'b1;
        #300 fb = 1'b0;
        #100 fb = 1'b1;
        #300 fb = 1'b0;
        #100;
      end
      $fdisplay(results, "%0d %0d %0d %0d %0d %0d %0d %0d %h %0d %0d %0d %0d %0d", code, e, integ, fine_code,
                modulus, ext, p, dut.dco_code.residual, fine, r, div_rst, band, code_moves, dut.moves_in_fb);
      #900 ckr = 1'b0;
      ref_clk = 1'b0;
    end
    $fclose(vectors);
    $fclose(results);
    $finish;
  end

endmodule
