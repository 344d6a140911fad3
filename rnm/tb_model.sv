// SPDX-License-Identifier: Apache-2.0
// Long runs of the model for rnm/run.py: cold start, temperature ramp, forced band step.
// +run=cold|ramp|step, +n=channel, and +band_offset for a ramp; the log goes to model.log.
`timescale 1ps/1fs
module tb_model;
  import rnm_pkg::*;

  logic        rst_n = 0, ref_run = 1, reg_write = 0, fb_kill = 0, measure = 0, log_windows = 0;
  logic        log_pairs = 0;
  real         ref_lag_ps = 0, offset_lo = 0, offset_hi = 0;
  logic [2:0]  reg_addr = 0;
  logic [15:0] reg_wdata = 0;
  real         temp = 25, freq_scale = 1, kv_scale = 1, step_scale = 1, fb_jitter_ps = 0;
  int          band_offset = 0, seed = 1, log_fd;

  rnm_loop loop (.*);

  string mode;
  int    n, m, offset;
  real   ramp_ms;
  real   cold_us;

  task automatic note(string what, int value);
    $fdisplay(log_fd, "E %0.3f %s %0d", $realtime / 1000.0, what, value);
  endtask

  task automatic hold(real us);
    #(us * 1e6);
  endtask

  // A lock counts once the flag has stayed up for hold_us with cal_err low. A failed search
  // is final in the logic, so the control register is written again, as software would, and
  // the run notes it.
  task automatic settle_lock(real limit_us, real hold_us);
    realtime give_up;
    give_up = $realtime + limit_us * 1e6;
    forever begin
      fork
        wait (loop.locked === 1'b1 && loop.cal_err !== 1'b1);
        wait (loop.cal_err === 1'b1);
        #(give_up - $realtime);
      join_any
      disable fork;
      if ($realtime >= give_up) begin
        note("timeout", 1);
        $fclose(log_fd);
        $fatal(1, "tb_model: no lasting lock within %0.1f us", limit_us);
      end
      if (loop.cal_err === 1'b1) begin
        note("rewrite", 1);
        write_control();
        wait (loop.cal_err !== 1'b1);
        continue;
      end
      fork
        wait (loop.locked !== 1'b1 || loop.cal_err === 1'b1);
        #(hold_us * 1e6);
      join_any
      disable fork;
      if (loop.locked === 1'b1 && loop.cal_err !== 1'b1) return;
    end
  endtask

  task automatic write_control();
    @(negedge loop.clk_ref);
    reg_addr = 3'd0;
    reg_wdata = 16'(1 | (m << 1) | (1 << 3));
    reg_write = 1;
    @(negedge loop.clk_ref);
    reg_write = 0;
  endtask

  initial begin
    load();
    log_fd = $fopen("model.log", "w");
    if (!$value$plusargs("run=%s", mode)) $fatal(1, "tb_model: +run= missing");
    if (!$value$plusargs("n=%d", n)) $fatal(1, "tb_model: +n= missing");
    if (n != 12 && n != 14 && n != 16 && n != 18) $fatal(1, "tb_model: no channel N = %0d", n);
    m = n / 2 - 6;
    temp = mode == "ramp" ? temp_cold : temp_own;

    // reset release, then the channel once the logic's reset has cleared
    #(100000);
    @(negedge loop.clk_ref);
    rst_n = 1;
    note("release", 1);
    repeat (3) @(negedge loop.clk_ref);
    write_control();

    if (mode != "cold") settle_lock(150, 5);

    if (mode == "cold") begin
      // a fixed length, so that the log shows whether the first lock lasts, with the band, vc
      // and the flags every window
      if (!$value$plusargs("cold_us=%f", cold_us)) $fatal(1, "tb_model: +cold_us= missing");
      log_windows = 1;
      hold(cold_us);

    end else if (mode == "ramp") begin
      if (!$value$plusargs("ramp_ms=%f", ramp_ms)) ramp_ms = 10;
      // the ring one code off the search's choice, and the loop locked again there
      if ($value$plusargs("band_offset=%d", offset) && offset != 0) begin
        band_offset = offset;
        note("offset", offset);
        settle_lock(150, 5);
      end
      hold(5);
      measure = 1;
      log_windows = 1;
      note("measure", 1);
      // 0.01 C a step, every parameter interpolated at each step
      for (int i = 1; i <= 16500; i++) begin
        #(ramp_ms * 1e9 / 16500);
        temp = temp_cold + (temp_hot - temp_cold) * i / 16500.0;
      end
      hold(5);

    end else if (mode == "step") begin
      hold(10);
      measure = 1;
      log_windows = 1;
      note("measure", 1);
      hold(2);
      band_offset = 1;
      note("step", 1);
      hold(10);
      band_offset = 0;
      note("step", -1);
      hold(10);

    end else if (mode == "phase") begin
      // reference phase step in lock; a step this small leaves vc inside the tracking window
      real lag;
      if (!$value$plusargs("lag_ps=%f", lag)) $fatal(1, "tb_model: +lag_ps= missing");
      hold(10);
      measure = 1;
      log_pairs = 1;
      log_windows = 1;
      note("measure", 1);
      hold(0.2);
      ref_lag_ps = lag;
      note("lag", 1);
      hold(3);

    end else begin
      $fatal(1, "tb_model: unknown run %s", mode);
    end

    if (loop.charge_off != 0) $fatal(1, "tb_model: pump charge while cp_en low");
    note("end", 1);
    $fclose(log_fd);
    $finish;
  end
endmodule
