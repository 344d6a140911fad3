// SPDX-License-Identifier: Apache-2.0
// Self-checking bench of pll_logic, its loops closed around the real-number models.
// One case a run, chosen by +case=NAME; each run ends with a CASE line.
`timescale 1ps/1fs
module tb_logic;
  import rnm_pkg::*;

  localparam real F_REF = 250e6;
  localparam real WINDOW_PS = 64 * 4000.0;

  logic        rst_n = 0, ref_run = 1, reg_write = 0, fb_kill = 0, measure = 0, log_windows = 0;
  logic        log_pairs = 0;
  real         ref_lag_ps = 0, offset_lo = 0, offset_hi = 0;
  logic [2:0]  reg_addr = 0;
  logic [15:0] reg_wdata = 0;
  real         temp = 25, freq_scale = 1, kv_scale = 1, step_scale = 1, fb_jitter_ps = 0;
  int          band_offset = 0, seed = 1, log_fd;

  rnm_loop loop (.*);

  string name, reason;
  int    failures = 0;
  int    searches = 0, gate_errors = 0, drops = 0, lol_rises = 0, reversals = 0, steps = 0;
  int    last_step = 0;
  real   t_release;

  task automatic fail(string why);
    failures++;
    if (reason == "") reason = why;
  endtask

  // searches, drops and the output gate, watched in every case
  int search_starts = 0, preset_rises = 0;

  always @(posedge (loop.vco_en && loop.preset)) searches++;
  always @(posedge loop.clk_ref) if (loop.logic_block.search_start) search_starts++;
  always @(posedge loop.preset) preset_rises++;
  always @(negedge loop.locked) if ($realtime > 0) drops++;
  always @(posedge loop.lol) lol_rises++;

  // clk_out must stay gated from the start of each search until the next lock
  bit locked_since_search = 0;

  always @(posedge (loop.vco_en && loop.preset)) locked_since_search = 0;
  always @(posedge loop.locked) locked_since_search = 1;

  always @(loop.out_on, loop.preset, locked_since_search)
    if (loop.out_on && (loop.preset || !locked_since_search)) gate_errors++;

  logic [6:0] band_prev = 0;

  always @(loop.band) begin
    int step;
    step = int'(loop.band) - int'(band_prev);
    band_prev = loop.band;
    if (loop.cp_en && !loop.preset) begin
      if (last_step != 0 && step != 0 && (step > 0) != (last_step > 0)) reversals++;
      if (step != 0) begin
        last_step = step;
        steps++;
      end
    end
  end

  task automatic write_register(int address, int data);
    @(negedge loop.clk_ref);
    reg_addr = 3'(address);
    reg_wdata = 16'(data);
    reg_write = 1;
    @(negedge loop.clk_ref);
    reg_write = 0;
  endtask

  // control register: enable, msel, track_en
  task automatic write_control(int m);
    write_register(0, 1 | (m << 1) | (1 << 3));
  endtask

  // The ring's tail share exp(-k exp(-t/tau)) from bias_en, given to the ring as its times to half
  // and to 1 % of the final current.
  task automatic tail_start(real tau_us, real k);
    rnm_pkg::ring_start_half_us = tau_us * $ln(k / $ln(2.0));
    rnm_pkg::ring_start_us = rnm_pkg::ring_start_half_us + tau_us * $ln($ln(2.0) / -$ln(0.99));
  endtask

  task automatic start(int m);
    #(100000);
    @(negedge loop.clk_ref);
    rst_n = 1;
    t_release = $realtime;
    // the logic's reset is released through two flops, so the write waits for it
    repeat (4) @(negedge loop.clk_ref);
    if (m != 2) write_control(m);
  endtask

  // time to locked from now, or -1 when it does not come within limit_us
  real lock_took, lock_from;

  task automatic wait_lock(real limit_us, output real took_us);
    lock_from = $realtime;
    lock_took = -1;
    fork
      begin wait (loop.locked === 1'b1); lock_took = ($realtime - lock_from) / 1e6; end
      begin #(limit_us * 1e6); end
    join_any
    disable fork;
    took_us = lock_took;
  endtask

  // a control write restarts the search: wait for locked to fall before timing the relock
  task automatic rewrite(int m);
    write_control(m);
    fork
      wait (loop.locked === 1'b0);
      #(1e6);
    join_any
    disable fork;
    if (loop.locked) fail("locked held after a control write");
  endtask

  task automatic hold(real us);
    #(us * 1e6);
  endtask

  function automatic real target_hz(int m);
    return 2.0 * (6 + m) * F_REF;
  endfunction

  // band step at the code nearest the target, relative
  function automatic real band_step(int m);
    real period = 1e12 / target_hz(m);
    real lsb[2];
    lsb[0] = ring_bit_ps[0][0];
    lsb[1] = ring_bit_ps[1][0];
    return at_temp(lsb, temp) / period;
  endfunction

  // cold start at a channel: lock within limit_us of reset release
  task automatic cold(int m, real limit_us);
    real took;
    start(m);
    wait_lock(limit_us - ($realtime - t_release) / 1e6, took);
    if (took >= 0) took += (lock_from - t_release) / 1e6;
    if (took < 0) fail($sformatf("no lock within %0.1f us of reset release", limit_us));
    hold(5);
    if (loop.cal_err) fail("cal_err set");
    if (loop.f_ring < 0.999 * target_hz(m) || loop.f_ring > 1.001 * target_hz(m))
      fail($sformatf("ring at %0.4g Hz", loop.f_ring));
    if (searches != 1) fail($sformatf("%0d searches", searches));
    if (drops != 0) fail("lock dropped");
    if (took >= 0) $display("lock_us = %0.3f", took);
  endtask

  // every band bit twice the one below it, with no interaction
  task automatic binary_bank();
    for (int b = 1; b < 7; b++) begin
      rnm_pkg::ring_bit_ps[0][b] = rnm_pkg::ring_bit_ps[0][0] * (1 << b);
      rnm_pkg::ring_bit_ps[1][b] = rnm_pkg::ring_bit_ps[1][0] * (1 << b);
      rnm_pkg::ring_bit_ps_own[b] = rnm_pkg::ring_bit_ps_own[0] * (1 << b);
    end
    rnm_pkg::ring_bit_curve_per_ps[0] = 0;
    rnm_pkg::ring_bit_curve_per_ps[1] = 0;
    rnm_pkg::ring_bit_curve_per_ps_own = 0;
  endtask

  // Kvco x 0.6, a 1.6 % bank step at the target and both comparators 32 mV (3 sigma) inside the
  // window; -40 to 125 C in 1 ms, with the ring's frequency scaled by 1 + drift over the ramp
  task automatic ramp(real drift);
    real took;
    temp = -40;
    kv_scale = 0.6;
    offset_lo = 0.032;
    offset_hi = -0.032;
    step_scale = 0.016 / band_step(2);
    start(2);
    wait_lock(20, took);
    if (took < 0) fail("no lock");
    hold(5);
    drops = 0;
    lol_rises = 0;
    measure = 1;
    for (int i = 0; i <= 1650; i++) begin
      temp = -40 + 0.1 * i;
      freq_scale = 1 + drift * i / 1650.0;
      #(606061);
    end
    $display("ramp_steps = %0d", steps);
    $display("ramp_peak_ps = %0.1f", loop.err_max > -loop.err_min ? loop.err_max : -loop.err_min);
    if (reversals != 0) fail($sformatf("band reversed %0d times", reversals));
    if (steps < 2) fail($sformatf("only %0d band steps", steps));
    if (drops != 0 || lol_rises != 0) fail($sformatf("%0d drops, %0d lol", drops, lol_rises));
  endtask

  int    m, k;
  real   took;

  initial begin
    load();
    log_fd = $fopen("events.log", "w");
    if (!$value$plusargs("case=%s", name)) $fatal(1, "tb_logic: +case=NAME missing");
    reason = "";

    if ($sscanf(name, "cold_n%d", m) == 1) begin
      m = m / 2 - 6;
      cold(m, 20);

    end else if (name.substr(0, 7) == "offset_n" && name.len() == 12) begin
      // offset_nNN_K: K eighths of a band step at channel NN
      m = name.substr(8, 9).atoi() / 2 - 6;
      k = name.substr(11, 11).atoi();
      freq_scale = 1 + band_step(m) * k / 8.0;
      cold(m, 20);

    end else if ($sscanf(name, "slow_tail_n%d", m) == 1) begin
      // The tail gate charging from 0 V through the landed filter, as at ss_hot without the
      // bypass: tau = 2.2 us, and k = 7.7 as the filter gave at tt (2 % of the final current
      // 1.2 us after bias_en, 75 % at 5.8 us). Half the current comes 5.3 us after bias_en.
      m = m / 2 - 6;
      tail_start(2.2, 7.7);
      cold(m, 20);
      $display("search_starts = %0d", search_starts);
      if (search_starts > 2) fail($sformatf("%0d searches started", search_starts));

    end else if (name == "override_far") begin
      // override 30 codes slower than the lock, where vc cannot reach: the logic must not
      // search or restart while it is set, and lol must report the loop
      int far;
      start(2);
      wait_lock(20, took);
      if (took < 0) fail("no first lock");
      hold(2);
      far = loop.band < 97 ? loop.band + 30 : loop.band - 30;
      write_register(1, far);
      write_register(0, 1 | (2 << 1) | (1 << 3) | (1 << 4));
      search_starts = 0;
      preset_rises = 0;
      hold(80 * WINDOW_PS / 1e6);
      if (search_starts != 0 || preset_rises != 0)
        fail($sformatf("%0d searches and %0d preset pulses with the override set", search_starts, preset_rises));
      if (loop.band != far) fail($sformatf("band %0d with the override at %0d", loop.band, far));
      if (!loop.lol) fail("lol not asserted with the override out of reach");
      if (loop.locked) fail("locked with the override out of reach");
      if (loop.cal_err) fail("cal_err set by the override");
      write_control(2);
      wait_lock(20, took);
      if (took < 0) fail("no lock within 20 us of clearing the override");
      hold(3);
      if (search_starts != 1) fail($sformatf("%0d searches after clearing the override", search_starts));
      if (loop.cal_err) fail("cal_err set");
      if (loop.f_ring < 0.999 * target_hz(2) || loop.f_ring > 1.001 * target_hz(2))
        fail($sformatf("ring at %0.4g Hz after the override", loop.f_ring));

    end else if (name == "beyond_end") begin
      // slowest reach of the bank 1 % above 3.0 GHz: code 127 with vc at ground
      real slowest;
      real g[TUNE_POINTS];
      tune_table(temp, 1.0, g);
      slowest = 1e12 / band_period_ps(127, temp) * tuning(0.0, g);
      freq_scale = 1.01 * target_hz(0) / slowest;
      start(0);
      wait (loop.cp_en === 1'b1);
      fork
        begin wait (loop.lol === 1'b1); end
        begin #(8 * WINDOW_PS + 8000); end
      join_any
      disable fork;
      if (!loop.lol) fail("lol not asserted within 8 windows of the loop closing");
      hold(12 * WINDOW_PS / 1e6);
      if (drops != 0 || loop.locked) fail("locked set");

    end else if (name == "msel_write") begin
      start(2);
      wait_lock(20, took);
      if (took < 0) fail("no first lock");
      hold(3);
      rewrite(0);
      wait_lock(20, took);
      if (took < 0) fail("no lock at N = 12 within 20 us of the write");
      hold(3);
      if (searches != 2) fail($sformatf("%0d searches, expected 2", searches));
      if (loop.f_ring < 0.999 * target_hz(0) || loop.f_ring > 1.001 * target_hz(0))
        fail($sformatf("ring at %0.4g Hz after the write", loop.f_ring));
      if (loop.cal_err) fail("cal_err set");

    end else if (name == "dead_fb") begin
      start(2);
      wait_lock(20, took);
      if (took < 0) fail("no lock");
      hold(2);
      fb_kill = 1;
      fork
        begin wait (loop.locked === 1'b0); end
        begin #(3 * WINDOW_PS); end
      join_any
      disable fork;
      if (loop.locked) fail("locked still high 3 windows after the feedback died");

    end else if (name == "dead_ref") begin
      start(2);
      wait_lock(20, took);
      if (took < 0) fail("no lock");
      hold(2);
      ref_run = 0;
      fork
        begin wait (loop.locked === 1'b0); end
        begin #(2e6); end
      join_any
      disable fork;
      if (loop.locked) fail("locked still high 2 us after the reference stopped");
      hold(3);
      ref_run = 1;
      wait_lock(40, took);
      if (took < 0) fail("no lock within 40 us of the reference's return");
      hold(2);
      if (loop.cal_err) fail("cal_err set");

    end else if (name == "relock") begin
      // sixteen codes slower in lock: beyond the reach of vc, so lol, then a new search after 64 windows
      start(2);
      wait_lock(20, took);
      if (took < 0) fail("no lock");
      hold(2);
      drops = 0;
      band_offset = 16;
      fork
        begin wait (loop.lol === 1'b1); end
        begin #(10 * WINDOW_PS); end
      join_any
      disable fork;
      if (!loop.lol) fail("lol not asserted within 10 windows");
      wait_lock(64 * WINDOW_PS / 1e6 + 20, took);
      if (took < 0) fail("lock not back within 64 windows and a search");
      hold(2);
      if (searches != 2) fail($sformatf("%0d searches, expected 2", searches));
      if (loop.cal_err) fail("cal_err set");

    end else if (name == "band_step") begin
      // one code each way in lock: lock must hold
      start(2);
      wait_lock(20, took);
      if (took < 0) fail("no lock");
      hold(2);
      drops = 0;
      measure = 1;
      band_offset = 1;
      hold(10);
      band_offset = 0;
      hold(10);
      if (drops != 0 || lol_rises != 0) fail($sformatf("%0d drops, %0d lol", drops, lol_rises));
      $display("step_peak_ps = %0.1f", loop.err_max > -loop.err_min ? loop.err_max : -loop.err_min);

    end else if (name == "aligned_jitter") begin
      fb_jitter_ps = 3;
      seed = 17;
      start(2);
      wait_lock(20, took);
      if (took < 0) fail("no lock");
      measure = 1;
      drops = 0;
      hold(200 * WINDOW_PS / 1e6);
      if (drops != 0 || lol_rises != 0) fail($sformatf("%0d drops, %0d lol", drops, lol_rises));
      if (loop.err_max > 40 || loop.err_min < -40)
        fail($sformatf("edges not aligned: %0.1f..%0.1f ps", loop.err_min, loop.err_max));
      $display("aligned_err_ps = %0.2f %0.2f", loop.err_min, loop.err_max);

    end else if (name == "ramp_kv06") begin
      ramp(0.0);

    end else if (name == "ramp_kv06_drift") begin
      // The fitted ring moves little with temperature, so here it is made 20 % faster over the
      // ramp, about what the earlier PTAT-biased ring did, to make the tracker step. Its bank is
      // made binary from the fitted LSB, so that every step is the 1.6 % that the case scales it
      // to; the fitted bank's carries (up to 3.4 LSB at 31 to 32) would be scaled with it.
      binary_bank();
      ramp(0.2);

    end else if (name == "calfail") begin
      // half speed: even code 0 at the top of vc stays below 4 GHz
      freq_scale = 0.5;
      start(2);
      wait (loop.cp_en === 1'b1);
      hold(40);
      if (!loop.cal_err) fail("cal_err not set");
      // the first search after bias_en and its repeat, under one preset
      if (searches != 1 || search_starts != 2)
        fail($sformatf("%0d presets, %0d searches", searches, search_starts));
      if (!loop.cp_en || loop.preset) fail("loop not closed after cal_err");
      $display("calfail_flagged = %0d", loop.cal_err ? 1 : 0);

    end else if (name == "clk_gate") begin
      start(3);
      wait_lock(20, took);
      if (took < 0) fail("no lock at N = 18");
      hold(2);
      rewrite(0);
      wait_lock(20, took);
      if (took < 0) fail("no lock at N = 12");
      hold(2);
      rewrite(1);
      wait_lock(20, took);
      if (took < 0) fail("no lock at N = 14");
      hold(2);
      if (searches != 3) fail($sformatf("%0d searches, expected 3", searches));

    end else begin
      $fatal(1, "tb_logic: unknown case %s", name);
    end

    if (gate_errors != 0) fail($sformatf("clk_out enabled off target or during a search %0d times", gate_errors));
    if (loop.charge_off != 0) fail("pump charge while cp_en low");
    if (failures == 0) $display("CASE %s PASS", name);
    else $display("CASE %s FAIL %s", name, reason);
    $fclose(log_fd);
    $finish;
  end
endmodule
