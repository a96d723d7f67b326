`timescale 1ps/1fs

module tb_logic_plant;

  localparam real REF_HALF_PS = 2000.0;
  localparam real TDC_STEP_PS = 7.0;
  localparam real DONE_PS     = 1200.0;
  // ring capacitance in units of band 0 at mid fine code; band 0 at mid fine runs at 9.2 GHz
  localparam real CAP_FIXED   = 0.863;
  localparam real CAP_BAND    = 0.0684;
  localparam real CAP_FINE    = 0.001068;
  localparam real PERIOD_UNIT = 108.7;
  // the transistor divider: fb follows the ring edge that ends a division by 47 ps (tt), and the
  // first division after a release is 9 edges whatever the modulus
  localparam real DIVIDER_PS  = 47.0;
  localparam int  RESTART     = 9;
  // mean ring frequency in lock, timed over whole ring periods
  localparam int  FREQUENCY_CYCLES    = 256;
  localparam real FREQUENCY_BOUND_PPM = 100.0;

  logic         ref_clk = 1'b0;
  logic         ckr = 1'b0;
  logic         done = 1'b0;
  logic         fb = 1'b0;
  logic [63:0]  q = '0;
  logic         rst_n = 1'b1;
  logic         standby = 1'b0;
  logic         reg_sel = 1'b0;
  logic         reg_we = 1'b0;
  logic [3:0]   reg_addr = '0;
  logic [31:0]  reg_wdata = '0;
  logic [31:0]  reg_rdata;
  logic [4:0]   band;
  logic [255:0] fine;
  logic         dco_en;
  logic [3:0]   p;
  logic         ext;
  logic         div_rst;
  logic         locked;
  logic         lol;
  logic         cal_err;

  vinsco_logic dut (.*);

  int  errors = 0;
  int  checks = 0;
  real drift = 1.0;
  real drift_percent;
  real scale = 1.0;
  real word_real;
  int  word_code;
  int  lock_cycle;
  int  cycle = 0;

  task automatic fail(input string text);
    errors++;
    $display("FAIL %s", text);
  endtask

  function automatic real period_ps(input int band_now, input int fine_now);
    return (CAP_FIXED + CAP_BAND * band_now + CAP_FINE * fine_now) * PERIOD_UNIT * drift * scale;
  endfunction

  // reference
  always #(REF_HALF_PS) ref_clk = ~ref_clk;
  always @(posedge ref_clk) cycle++;

  // ring, stopped in a known state while dco_en is low
  logic dco = 1'b0;
  bit   dead = 1'b0;
  initial begin
    forever begin
      if (!dco_en || dead) begin
        dco = 1'b0;
        if (dead) wait (!dead);
        @(posedge dco_en);
        #(37.0);
      end
      #(period_ps(band, $countones(fine)) / 2.0) dco = ~dco;
    end
  end

  task automatic mean_frequency_error(output real error_ppm);
    int  periods;
    real start;
    periods = int'(FREQUENCY_CYCLES * word_real);
    @(posedge dco);
    start = $realtime;
    repeat (periods) @(posedge dco);
    error_ppm = 1.0e6 * (real'(periods) * 2.0 * REF_HALF_PS / (word_real * ($realtime - start)) - 1.0);
  endtask

  // retime flop
  always @(posedge dco) ckr <= ref_clk;

  // divider: takes its modulus at each division boundary, fb high for four input periods
  int div_count = 0;
  int div_modulus = RESTART;
  always @(posedge dco) begin
    if (div_rst) begin
      div_count = 0;
      fb <= #(DIVIDER_PS) 1'b0;
      div_modulus = RESTART;
    end else begin
      div_count++;
      if (div_count == div_modulus) begin
        fb <= #(DIVIDER_PS) 1'b1;
        div_count = 0;
        div_modulus = ext ? 8 + p[2:0] : 16 + p;
      end else if (div_count == 4) begin
        fb <= #(DIVIDER_PS) 1'b0;
      end
    end
  end

  // tdc: start on ref, stop on fb stretched until ref falls
  realtime fb_rise = -1.0e9;
  realtime ref_fall = -1.0e9;
  always @(posedge fb) fb_rise = $realtime;
  always @(negedge ref_clk) ref_fall = $realtime;

  always @(posedge ref_clk) begin : convert
    realtime start;
    int      code_now;
    start = $realtime;
    #(DONE_PS);
    if (fb_rise > ref_fall && fb_rise < start) code_now = 0;
    else if (fb_rise < start) code_now = 63;
    else code_now = int'($floor((fb_rise - start) / TDC_STEP_PS));
    if (code_now > 64) code_now = 64;
    q = (code_now >= 64) ? 64'hffff_ffff_ffff_ffff : ((64'd1 << code_now) - 64'd1);
    done = 1'b1;
    #(300.0) done = 1'b0;
  end

  // register port
  task automatic write_register(input int address, input int data);
    @(negedge ref_clk);
    reg_sel = 1'b1;
    reg_we = 1'b1;
    reg_addr = 4'(address);
    reg_wdata = 32'(data);
    @(negedge ref_clk);
    reg_sel = 1'b0;
    reg_we = 1'b0;
  endtask

  task automatic read_register(input int address, output logic [31:0] data);
    @(negedge ref_clk);
    reg_sel = 1'b1;
    reg_we = 1'b0;
    reg_addr = 4'(address);
    @(negedge ref_clk);
    reg_sel = 1'b0;
    data = reg_rdata;
  endtask

  // cycles until |e| has stayed under 2 LSB for 16 cycles with the loop closed, counted to the
  // start of that run
  task automatic wait_settled(input int limit, output int cycles);
    int start, run;
    start = cycle;
    run = 0;
    while (run < 16 && cycle - start < limit) begin
      @(posedge ckr or posedge ref_clk);
      @(posedge ref_clk);
      if (dut.loop_en_ckr && !dut.freeze_ckr && dut.e < 512 && dut.e > -512) run++;
      else run = 0;
    end
    cycles = cycle - start - run;
  endtask

  task automatic wait_lock(input int limit, output int cycles);
    int start;
    start = cycle;
    while (!locked && cycle - start < limit) @(posedge ref_clk);
    cycles = cycle - start;
  endtask

  // true loop figures at the current codes
  function automatic real true_k();
    return period_ps(band, dut.fine_code) / TDC_STEP_PS;
  endfunction

  function automatic real true_g();
    return word_real * CAP_FINE / (CAP_FIXED + CAP_BAND * band + CAP_FINE * dut.fine_code);
  endfunction

  // ring edges a 256-cycle window, for the spread depth
  int dco_edges = 0;
  always @(posedge dco) dco_edges++;

  always @(dut.state) $display("%0d ns: state %0d band %0d fine %0d", cycle * 4, dut.state, band, dut.fine_code);

  initial begin
    string       scenario;
    logic [31:0] value;
    int          cycles;
    int          settle_cycles;
    real         k_error, g_error, frequency_error;

    if (!$value$plusargs("scenario=%s", scenario)) scenario = "cold";
    if (!$value$plusargs("word=%f", word_real)) word_real = 24.0;
    if (!$value$plusargs("scale=%f", scale)) scale = 1.0;
    if (!$value$plusargs("drift_percent=%f", drift_percent)) drift_percent = 3.4;
    dead = scenario == "dead";
    word_code = int'(word_real * (1 << 20));

    #(1.0) rst_n = 1'b0;
    #(1000.0) rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    write_register(1, word_code);
    write_register(0, (scenario == "spread") ? 32'h7 : 32'h5);
    wait_lock(1500, cycles);
    lock_cycle = cycles;

    if (scenario == "dead") begin
      read_register(2, value);
      $display("status %h", value);
      checks++;
      if (!cal_err || value[7:6] !== 2'b11 || value[3:0] !== 4'd12)
        fail($sformatf("ring never started: cal_err %b status %h", cal_err, value));
    end else if (scenario == "unreachable") begin
      repeat (200) @(posedge ref_clk);
      checks++;
      if (!cal_err || locked) fail($sformatf("word %f: cal_err %b locked %b", word_real, cal_err, locked));
      read_register(2, value);
      $display("status %h band %0d", value, band);
    end else begin
      checks++;
      if (!locked) fail($sformatf("no lock in 1500 cycles, state %0d", dut.state));
      $display("cold_lock_ns = %0d", lock_cycle * 4);
      k_error = (real'(dut.k_gain) / 256.0 - true_k()) / true_k();
      g_error = (128.0 / real'(dut.g_inv) - true_g()) / true_g();
      $display("k %f true %f, g_inv %f true %f", real'(dut.k_gain) / 256.0, true_k(),
               real'(dut.g_inv) / 128.0, 1.0 / true_g());
      checks++;
      if (k_error > 0.1 || k_error < -0.1) fail($sformatf("K error %f", k_error));
      checks++;
      if (g_error > 0.2 || g_error < -0.2) fail($sformatf("G error %f", g_error));
      repeat (64) @(posedge ref_clk);
      // the spread moves the mean frequency on purpose, so only its depth is checked
      if (scenario != "spread") begin
        mean_frequency_error(frequency_error);
        $display("band %0d fine %0d frequency error %f ppm over %0d reference cycles", band, dut.fine_code,
                 frequency_error, FREQUENCY_CYCLES);
        checks++;
        if (frequency_error > FREQUENCY_BOUND_PPM || frequency_error < -FREQUENCY_BOUND_PPM)
          fail($sformatf("frequency error %f ppm, bound %0.1f ppm", frequency_error, FREQUENCY_BOUND_PPM));
      end

      if (scenario == "spread") begin
        int  first, lowest, highest, windows;
        real depth;
        lowest = 1 << 30;
        highest = 0;
        windows = 0;
        while (windows < 36) begin
          first = dco_edges;
          repeat (256) @(posedge ref_clk);
          windows++;
          if (dco_edges - first < lowest) lowest = dco_edges - first;
          if (dco_edges - first > highest) highest = dco_edges - first;
        end
        depth = 1.0 - real'(lowest) / real'(highest);
        $display("spread_depth_percent = %0.3f", 100.0 * depth);
        checks++;
        if (depth < 0.0045 || depth > 0.0055) fail($sformatf("spread depth %f%%", 100.0 * depth));
        checks++;
        if (!locked || lol) fail($sformatf("locked %b lol %b over the spread period", locked, lol));
      end

      if (scenario == "step") begin
        drift = 1.03;
        repeat (200) @(posedge ref_clk);
        checks++;
        if (!lol || locked) fail($sformatf("3%% step: lol %b locked %b", lol, locked));
        read_register(2, value);
        checks++;
        if (!value[5]) fail("status read missed lol");
        read_register(2, value);
        checks++;
        if (value[5] || lol) fail("lol not cleared by the status read");
      end

      if (scenario == "wake" || scenario == "wake_cold") begin
        // the logic reads the held landing four times before its ring rests
        standby = 1'b1;
        repeat (80) @(posedge ref_clk);
        checks++;
        if (dco_en) fail("ring still enabled in standby");
        // wake warms the ring (longer period) and wake_cold cools it
        drift = 1.0 + ((scenario == "wake") ? drift_percent : -drift_percent) / 100.0;
        $display("drift_percent = %0.2f", 100.0 * (drift - 1.0));
        standby = 1'b0;
        fork
          wait_settled(400, settle_cycles);
          wait_lock(400, cycles);
        join
        $display("relock_ns = %0d", settle_cycles * 4);
        $display("relock_flag_ns = %0d", cycles * 4);
        checks++;
        if (settle_cycles * 4 > 200) fail($sformatf("relock took %0d ns", settle_cycles * 4));
        checks++;
        if (!locked) fail($sformatf("no relock in 400 cycles, state %0d", dut.state));
      end
      read_register(2, value);
      $display("status %h", value);
      checks++;
      if (value[5] && scenario != "step") fail("lol set");
      checks++;
      if (value[7]) fail("time-out set");
    end

    $display("checks = %0d", checks);
    $display("errors = %0d", errors);
    $finish;
  end

  initial begin
    #(100_000_000.0);
    $display("FAIL bench time-out");
    $display("errors = %0d", errors + 1);
    $finish;
  end

endmodule
