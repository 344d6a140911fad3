// SPDX-License-Identifier: Apache-2.0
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
  // the band is within reach of the crossing. With tail_tau set (ns) its speed in a search is
  // exp(-tail_k exp(-t / tail_tau)) of that, t from bias_en, as the real-number ring's start.
  localparam real STEP = 0.0125;
  real crossing = 39.5;
  real lock_ratio = 1.0;
  real reach = 3.0;
  real jitter = 0.0;
  real tail_tau = 0.0;
  real tail_k = 0.0;
  real bias_time = 0.0;
  bit  fb_dead = 1'b0;
  int  seed = 7;

  always @(posedge bias_en) bias_time = $realtime;

  function automatic real tail_share();
    if (tail_tau <= 0.0) return 1.0;
    return $exp(-tail_k * $exp(-($realtime - bias_time) / (tail_tau * 1000.0)));
  endfunction

  function automatic real ring_ratio(input int code);
    return $exp(STEP * (crossing - code)) * tail_share();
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

  // counts of the settle check, in order
  int check_counts[$];

  always @(posedge clk_ref)
    if (dut.search.phase == 2'd3 && dut.search.checking) check_counts.push_back(dut.count);

  function automatic string counts_text();
    string text = "";
    foreach (check_counts[i]) text = {text, $sformatf(" %0d", check_counts[i])};
    return text;
  endfunction

  // the preset must hold and the detector stay off from one search into its repeat
  int preset_falls = 0, preset_rises = 0;

  always @(negedge preset) if (rst_n) preset_falls++;
  always @(posedge preset) if (rst_n) preset_rises++;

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
    tail_tau = 0.0;
    tail_k = 0.0;
    foreach (trial_count[i]) trial_count[i] = -1;
    searches = 0;
    gated_violations = 0;
    check_counts.delete();
    preset_falls = 0;
    preset_rises = 0;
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

  // until the loop closes after the next search, through its repeat
  task automatic wait_closed(output int elapsed);
    elapsed = 0;
    while (dut.state != 3'd3 && elapsed < 20000) begin
      @(posedge clk_ref);
      elapsed++;
    end
    while (dut.state != 3'd4 && elapsed < 20000) begin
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
  int at_bias, at_preset, at_vco, at_search, at_window, at_trial, at_done, at_close, at_lock, at_clock;

  always @(posedge clk_ref) edge_number++;

  // Edge after which a flop's output is first high, seen at the following falling edge, so that
  // the reading does not race the flop. A strobe is taken at the edge after that.
  `define EDGE_OF(signal, into) \
    begin @(negedge clk_ref); while (!(signal)) @(negedge clk_ref); into = edge_number - release_edge; end

  initial begin
    int elapsed, band_before, step_edge, windows, first_done, repeat_start, last;

    // cold start and its timing
    restart(39.5);
    release_edge = edge_number;
    fork
      `EDGE_OF(bias_en, at_bias)
      `EDGE_OF(preset, at_preset)
      `EDGE_OF(vco_en, at_vco)
      `EDGE_OF(dut.state == 3'd3, at_search)
      `EDGE_OF(dut.search_sample, at_window)
      `EDGE_OF(dut.state == 3'd3 && !dut.search.checking && dut.search.phase == 2'd1, at_trial)
      `EDGE_OF(dut.search_done, at_done)
      `EDGE_OF(cp_en, at_close)
      `EDGE_OF(locked, at_lock)
      `EDGE_OF(clk_en, at_clock)
    join
    at_window++;
    $display({"timing, clk_ref edges after rst_n rises: bias_en %0d, preset %0d, vco_en %0d, search %0d, ",
              "first baseline sample %0d, first trial %0d, search done %0d, cp_en %0d, locked %0d, clk_en %0d"},
             at_bias, at_preset, at_vco, at_search, at_window, at_trial, at_done, at_close, at_lock, at_clock);
    check(at_bias == 3 && at_preset == 3 && at_vco == 515 && at_search == 547 && at_window == 582
          && at_trial == 839 && at_done == 1980 && at_close == 1981 && at_lock == 2239
          && at_clock == 2240, "sequencer timing");
    check(check_counts.size() == 2 && searches == 1, "settle check of two counts on a settled ring");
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

    // a ring that settles within the check's four extra counts
    restart(39.5);
    tail_tau = 600.0;
    tail_k = 6.0;
    wait_closed(elapsed);
    last = check_counts.size() - 1;
    check(last >= 2 && last <= 5 && check_counts[last] - check_counts[last - 1] <= 1
          && check_counts[last - 1] - check_counts[last] <= 1
          && check_counts[last - 1] - check_counts[last - 2] > 1,
          $sformatf("settle check runs until two counts agree (%s)", counts_text()));
    check(searches == 1 && !cal_err, "one search after a passed check");
    check_bracket("after the settle check");

    // a ring still settling after four extra counts: the search is repeated at once
    restart(39.5);
    tail_tau = 2200.0;
    tail_k = 7.7;
    wait (dut.search_done);
    first_done = edge_number;
    wait (dut.search_start);
    repeat_start = edge_number;
    check(check_counts.size() == 6 && dut.search_unsettled,
          $sformatf("settle check gives up after four extra counts (%s)", counts_text()));
    check(repeat_start - first_done <= 2 && preset && !cp_en,
          $sformatf("repeat starts %0d cycles after the first search, preset held", repeat_start - first_done));
    wait_closed(elapsed);
    check(searches == 2 && check_counts.size() == 6 && preset_falls == 1 && !cal_err,
          "repeat without a settle check, preset released once after it");
    check_bracket("after the repeat");

    // cannot succeed: too slow at every code, in the first search and its repeat
    restart(-3.0);
    wait_closed(elapsed);
    check(cal_err && band == 0 && searches == 2 && preset_falls == 1,
          "slow at code 0 twice sets cal_err at band 0");
    cycles(80 * 64);
    check(searches == 2 && cal_err && cp_en && !preset, "failed search is final, loop stays closed");

    // cannot succeed: too fast at every code
    restart(130.0);
    wait_closed(elapsed);
    check(cal_err && band == 127 && searches == 2, "fast at code 127 twice sets cal_err at band 127");

    // a control write clears cal_err and searches again
    crossing = 50.5;
    write(3'd0, 16'b0_1_10_1);
    wait_closed(elapsed);
    check(!cal_err && searches == 3, "control write clears cal_err and searches");
    check_bracket("after the control write");

    // only the first search after bias_en is repeated
    crossing = 130.0;
    write(3'd0, 16'b0_1_10_1);
    wait_closed(elapsed);
    check(cal_err && band == 127 && searches == 4, "a failed search after a write is final at once");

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

    // override where the loop cannot lock: no search and no preset while it is set
    restart(39.5);
    wait (locked);
    write(3'd1, 16'd100);
    write(3'd0, 16'b1_1_10_1);
    searches = 0;
    preset_rises = 0;
    windows = 0;
    while (windows < 80 * 64) begin
      @(posedge clk_ref);
      windows++;
      if (dut.state != 3'd4) break;
    end
    check(windows == 80 * 64 && searches == 0 && preset_rises == 0 && band == 100,
          $sformatf("override: %0d searches, %0d preset pulses in 80 windows", searches, preset_rises));
    check(lol && !locked && !cal_err && cp_en, "override out of reach: lol, no cal_err, loop closed");
    write(3'd0, 16'b0_1_10_1);
    wait_closed(elapsed);
    wait (locked);
    check(searches == 1 && !cal_err && band != 100, "override cleared: search and lock");
    check_bracket("after the override");

    // override set during the bias wait: no search at all
    restart(39.5);
    cycles(10);
    write(3'd1, 16'd40);
    write(3'd0, 16'b1_1_10_1);
    wait (locked);
    check(searches == 0 && band == 40 && preset_falls == 1, "override from the start locks without a search");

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
