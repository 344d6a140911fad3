// Directed self-check of pll_logic against an idealised ring
`timescale 1ps/1ps

module pll_logic_tb;

  localparam real REF_PERIOD = 4000.0;

  logic        clk_ref = 1'b0, clk_fb = 1'b0, rst_n = 1'b0;
  logic        vc_hi = 1'b0, vc_lo = 1'b0;
  logic        reg_write = 1'b0;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [6:0]  band;
  logic [1:0]  msel;
  logic        bias_en, vco_en, cp_en, preset, clk_en, locked, lol, cal_err;

  pll_logic dut (.*);

  int failures = 0;

  task automatic check(input bit condition, input string what);
    if (condition) begin
      $display("pass  %s at %0t", what, $time);
    end else begin
      $display("FAIL  %s", what);
      failures++;
    end
  endtask

  // reference clock, which can be stopped
  bit ref_running = 1'b1;

  always begin
    #(REF_PERIOD / 2);
    if (ref_running) clk_ref = !clk_ref;
  end

  // Idealised ring: in a search the feedback runs at exp(STEP * (crossing - band)) of the reference.
  // With the detector on it runs at lock_ratio of the reference, started on a reference edge, when
  // the band is within reach of the crossing.
  localparam real STEP = 0.0125;
  real crossing = 39.5;
  real lock_ratio = 1.0;
  real reach = 3.0;
  real jitter = 0.0;
  bit  fb_dead = 1'b0;
  int  seed = 7;

  function automatic real ring_ratio(input int code);
    return $exp(STEP * (crossing - code));
  endfunction

  function automatic bit in_reach();
    return (crossing - band) <= reach && (band - crossing) <= reach;
  endfunction

  initial begin : ring
    real next_rise, period;
    bit  aligned;
    aligned = 1'b0;
    forever begin
      if (!vco_en || fb_dead) begin
        clk_fb  = 1'b0;
        aligned = 1'b0;
        #500;
      end else if (cp_en && in_reach()) begin
        if (!aligned) begin
          @(posedge clk_ref);
          next_rise = $realtime;
          aligned   = 1'b1;
        end
        period = REF_PERIOD / lock_ratio;
        #(next_rise + jitter * ($dist_uniform(seed, -1000, 1000) / 1000.0) - $realtime);
        clk_fb = 1'b1;
        #(period / 2);
        clk_fb = 1'b0;
        next_rise = next_rise + period;
      end else begin
        aligned = 1'b0;
        period  = REF_PERIOD / ring_ratio(band);
        #(period / 2) clk_fb = 1'b1;
        #(period / 2) clk_fb = 1'b0;
      end
    end
  end

  // trial counts seen by the search
  int trial_count[128];
  int searches = 0;

  always @(posedge clk_ref)
    if (dut.search.trial_done) trial_count[band] = dut.count;

  always @(posedge clk_ref)
    if (dut.search_start) searches++;

  // no loss of the reference while it runs
  int false_losses = 0;

  always @(posedge clk_ref)
    if (dut.returned && ref_running) false_losses++;

  // clk_en must stay low through every search
  int gated_violations = 0;

  always @(posedge clk_ref)
    if (dut.state == 3'd3 && clk_en) gated_violations++;

  task automatic cycles(input int n);
    repeat (n) @(posedge clk_ref);
  endtask

  task automatic write(input logic [2:0] addr, input logic [15:0] data);
    @(negedge clk_ref);
    reg_write = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(negedge clk_ref);
    reg_write = 1'b0;
    reg_addr  = 3'd0;
  endtask

  task automatic restart(input real ring_crossing);
    rst_n = 1'b0;
    crossing = ring_crossing;
    lock_ratio = 1.0;
    jitter = 0.0;
    fb_dead = 1'b0;
    vc_hi = 1'b0;
    vc_lo = 1'b0;
    ref_running = 1'b1;
    foreach (trial_count[i]) trial_count[i] = -1;
    searches = 0;
    gated_violations = 0;
    cycles(4);
    @(negedge clk_ref) rst_n = 1'b1;
  endtask

  task automatic wait_search(output int elapsed);
    elapsed = 0;
    while (!dut.search_done && elapsed < 5000) begin
      @(posedge clk_ref);
      elapsed++;
    end
    @(posedge clk_ref);
  endtask

  task automatic check_bracket(input string name);
    int c;
    c = band;
    check(!cal_err && c > 0 && trial_count[c] >= 0 && trial_count[c - 1] >= 0
          && trial_count[c] <= 128 && trial_count[c - 1] >= 128,
          $sformatf("%s: code %0d brackets 128 (count %0d, faster neighbour %0d)",
                    name, c, trial_count[c], c > 0 ? trial_count[c - 1] : -1));
  endtask

  real positions[6] = '{39.2, 39.8, 0.6, 63.5, 64.5, 126.4};
  int release_edge, edge_number;
  int at_bias, at_preset, at_vco, at_search, at_window, at_done, at_close, at_lock, at_clock;

  always @(posedge clk_ref) edge_number++;

  initial begin
    int elapsed, band_before, step_edge, windows;

    // cold start and its timing
    restart(39.5);
    release_edge = edge_number;
    at_bias = -1; at_preset = -1; at_vco = -1; at_search = -1; at_window = -1; at_done = -1; at_close = -1; at_lock = -1; at_clock = -1;
    fork
      begin @(posedge bias_en); at_bias = edge_number - release_edge; end
      begin @(posedge preset); at_preset = edge_number - release_edge; end
      begin @(posedge vco_en); at_vco = edge_number - release_edge; end
      begin wait (dut.state == 3'd3); at_search = edge_number - release_edge; end
      begin @(posedge cp_en); at_close = edge_number - release_edge; end
      begin @(posedge clk_en); at_clock = edge_number - release_edge; end
      begin @(posedge clk_ref); while (!dut.search_sample) @(posedge clk_ref); at_window = edge_number - release_edge; end
      begin @(posedge clk_ref); while (!dut.search_done) @(posedge clk_ref); at_done = edge_number - release_edge; end
      begin @(posedge locked); at_lock = edge_number - release_edge; end
    join
    $display({"timing, clk_ref edges after rst_n rises: bias_en %0d, preset %0d, vco_en %0d, search %0d, ",
              "first baseline sample %0d, search done %0d, cp_en %0d, locked %0d, clk_en %0d"},
             at_bias, at_preset, at_vco, at_search, at_window, at_done, at_close, at_lock, at_clock);
    check(at_bias == 3 && at_preset == 3 && at_vco == 259 && at_search == 291 && at_window == 326
          && at_done == 1434 && at_close == 1434 && at_lock == 1692 && at_clock == 1693, "sequencer timing");
    check(cp_en && !preset, "loop closed after the search");
    check_bracket("cold start, crossing 39.5");
    cycles(4);
    check(clk_en && locked && !lol, "locked and clock enabled");
    check(gated_violations == 0, "clk_en low through the search");

    // long lock with aligned, jittered edges
    jitter = 30.0;
    windows = 0;
    repeat (200 * 64) begin
      @(posedge clk_ref);
      if (!locked) windows++;
    end
    check(windows == 0 && !lol, "locked holds 200 windows with edges aligned within 30 ps");

    // band positions across the bank
    foreach (positions[i]) begin
      restart(positions[i]);
      wait_search(elapsed);
      check_bracket($sformatf("crossing %0.1f", positions[i]));
    end

    // one band step in eighths
    for (int eighth = 0; eighth <= 8; eighth++) begin
      restart(20.0 + eighth / 8.0);
      wait_search(elapsed);
      check_bracket($sformatf("crossing %0.3f", crossing));
    end

    // cannot succeed: too slow at every code
    restart(-3.0);
    wait_search(elapsed);
    check(cal_err && band == 0, "slow at code 0 sets cal_err at band 0");
    cycles(80 * 64);
    check(searches == 1 && cal_err && cp_en && !preset, "failed search is final, loop stays closed");

    // cannot succeed: too fast at every code
    restart(130.0);
    wait_search(elapsed);
    check(cal_err && band == 127, "fast at code 127 sets cal_err at band 127");

    // a control write clears cal_err and searches again
    crossing = 50.5;
    write(3'd0, 16'b0_1_10_1);
    wait_search(elapsed);
    check(!cal_err && searches == 2, "control write clears cal_err and searches");
    check_bracket("after the control write");

    // msel write in lock
    restart(39.5);
    wait (locked);
    cycles(10);
    write(3'd0, 16'b0_1_00_1);
    cycles(3);
    check(msel == 2'd0 && !locked && preset && !cp_en && !clk_en, "msel write starts a search, clock gated");
    wait_search(elapsed);
    wait (locked);
    check(searches == 2 && gated_violations == 0, "lock again after the msel write");

    // dead feedback clock
    fb_dead = 1'b1;
    cycles(2 * 64 + 4);
    check(!locked && lol, "dead feedback clock drops locked and asserts lol");
    windows = 0;
    while (searches == 2 && windows < 80 * 64) begin
      @(posedge clk_ref);
      windows++;
    end
    fb_dead = 1'b0;
    check(searches == 3 && windows >= 62 * 64 && windows <= 64 * 64,
          $sformatf("new search %0d cycles after lol", windows + 2 * 64 + 4));
    wait (locked);
    cycles(2);
    check(!lol && !cal_err, "lock after that search clears lol");

    // slow slip, ring 1 % off with the detector on
    restart(39.5);
    lock_ratio = 0.99;
    wait_search(elapsed);
    windows = 0;
    while (!lol && windows < 20) begin
      cycles(64);
      windows++;
    end
    check(!locked && lol && windows <= 8, $sformatf("1 %% slip: lol after %0d windows, never locked", windows));

    // drift tracking
    restart(39.5);
    wait (locked);
    cycles(64);
    band_before = band;
    vc_hi = 1'b1;
    wait (band != band_before);
    step_edge = edge_number;
    check(band == band_before - 1, "vc_hi steps to a faster code");
    wait (band != band_before - 1);
    check(band == band_before - 2 && edge_number - step_edge >= 512,
          $sformatf("next step %0d cycles later", edge_number - step_edge));
    vc_hi = 1'b0;
    vc_lo = 1'b1;
    band_before = band;
    wait (band != band_before);
    check(band == band_before + 1 && locked, "vc_lo steps to a slower code, still locked");
    vc_lo = 1'b0;

    // tracking at the end of the bank
    restart(0.6);
    wait (locked);
    vc_hi = 1'b1;
    cycles(3 * 512);
    check(band == 0 && cal_err, "tracking past code 0 sets cal_err");
    vc_hi = 1'b0;

    // register reads
    restart(39.5);
    wait (locked);
    @(negedge clk_ref) reg_addr = 3'd2;
    @(negedge clk_ref);
    check(reg_rdata == 16'h0041, $sformatf("status reads locked in the loop state (%h)", reg_rdata));
    reg_addr = 3'd4;
    @(negedge clk_ref);
    check(reg_rdata == 16'(band), "band register");
    reg_addr = 3'd3;
    @(negedge clk_ref);
    check(reg_rdata >= 63 && reg_rdata <= 65, $sformatf("last count %0d", reg_rdata));

    // band override
    write(3'd1, 16'd77);
    write(3'd0, 16'b1_1_10_1);
    cycles(100);
    check(band == 77 && cp_en, "override sets the band and closes the loop");

    // loss of the reference
    restart(39.5);
    wait (locked);
    cycles(10);
    ref_running = 1'b0;
    #(200_000);
    check(locked, "locked holds 200 ns into a stopped reference");
    #(100_000);
    check(!locked, "stopped reference drops locked within 300 ns");
    ref_running = 1'b1;
    cycles(10);
    check(lol && !locked, "lol once the reference returns");
    wait (locked);
    cycles(2);
    check(!lol, "lock returns after the reference");
    check(false_losses == 1, $sformatf("%0d loss of the reference reported in all", false_losses));

    // reference lost during a search
    restart(39.5);
    wait (dut.state == 3'd3);
    cycles(500);
    ref_running = 1'b0;
    #(400_000);
    ref_running = 1'b1;
    wait_search(elapsed);
    check(searches == 2 && !cal_err, "reference lost in a search restarts it");
    check_bracket("search after the reference returned");

    // both clocks stop together: nothing can change, and locked keeps its value
    wait (locked);
    cycles(10);
    ref_running = 1'b0;
    fb_dead = 1'b1;
    #(2_000_000);
    check(locked && clk_en, "both clocks stopped: outputs hold");
    rst_n = 1'b0;
    #(1000);
    check(!locked && !bias_en && !vco_en && !cp_en && !clk_en && band == 64,
          "rst_n clears the outputs with both clocks stopped");

    // disable
    restart(39.5);
    cycles(100);
    check(bias_en && preset && !vco_en && !cp_en, "preset with the bias, before the ring");
    wait (locked);
    write(3'd0, 16'b0_1_10_0);
    cycles(3);
    check(!bias_en && !vco_en && !cp_en && !preset && !clk_en && !locked && dut.state == 3'd0,
          $sformatf("enable cleared turns everything off (%b%b%b%b%b%b state %0d)", bias_en, vco_en, cp_en, preset, clk_en, locked, dut.state));

    $display("unit_failures = %0d", failures);
    if (failures != 0) $fatal(1, "unit check failed");
    $finish;
  end

  initial begin
    #(1_000_000_000);
    $display("FAIL  time-out");
    $display("unit_failures = %0d", failures + 1);
    $fatal(1, "unit check timed out");
  end

endmodule
