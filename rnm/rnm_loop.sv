// SPDX-License-Identifier: Apache-2.0
// Closed loop for the benches: the control logic around the real-number models, a 250 MHz
// reference, the phase monitor and the event log
`timescale 1ps/1fs
module rnm_loop (
  input  logic        rst_n,
  input  logic        ref_run,
  input  logic        reg_write,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  real         temp,
  input  real         freq_scale, kv_scale, step_scale,
  input  int          band_offset,
  input  logic        fb_kill,
  input  real         fb_jitter_ps,
  input  int          seed,
  input  logic        measure,       // phase pairing runs while high
  input  logic        log_windows,
  input  logic        log_pairs,     // every paired edge as a P line
  input  real         ref_lag_ps,    // a change delays the reference by the difference
  input  real         offset_lo, offset_hi,
  input  int          log_fd
);
  localparam real REF_HALF_PS = 2000.0;

  logic       clk_ref = 0;
  logic [6:0] band;
  logic [1:0] msel;
  logic       bias_en, vco_en, cp_en, preset, clk_en, locked, lol, cal_err;
  logic       clk_fb, vc_hi, vc_lo, out_on;
  logic [15:0] reg_rdata;
  real        vc, f_ring, f_out, charge_off;
  int         code, rail_hits;

  real lag_applied = 0;

  always begin
    real lag;
    lag = ref_lag_ps - lag_applied;
    lag_applied = ref_lag_ps;
    #(REF_HALF_PS + (lag > -REF_HALF_PS ? lag : 0.0));
    if (ref_run) clk_ref = ~clk_ref;
    else clk_ref = 0;
  end

  pll_logic logic_block (
    .clk_ref, .rst_n, .clk_fb, .vc_hi, .vc_lo,
    .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    .band, .msel, .bias_en, .vco_en, .cp_en, .preset, .clk_en, .locked, .lol, .cal_err);

  rnm_pll analog (
    .clk_ref, .band, .msel, .bias_en, .vco_en, .cp_en, .preset, .clk_en, .temp,
    .freq_scale, .kv_scale, .step_scale, .band_offset, .fb_kill, .fb_jitter_ps, .seed,
    .offset_lo, .offset_hi,
    .clk_fb, .vc_hi, .vc_lo, .vc, .f_ring, .f_out, .out_on, .code, .charge_off, .rail_hits);

  // phase pairing: the first reference edge after arming takes the nearest feedback edge,
  // and every later pair is taken in order, so a slip shows as a whole period
  real ref_times[$], fb_times[$];
  real last_fb = -1e18;
  real err_max, err_min, win_max, win_min;
  bit  first_ref;
  int  ref_count = 0;

  initial begin
    err_max = -1e18;
    err_min = 1e18;
    win_max = -1e18;
    win_min = 1e18;
  end

  always @(posedge measure) begin
    ref_times.delete();
    fb_times.delete();
    first_ref = 1;
  end

  always @(posedge clk_fb) begin
    real t;
    t = $realtime;
    last_fb = t;
    if (measure && !first_ref) begin
      fb_times.push_back(t);
      pair();
    end
  end

  always @(posedge clk_ref) begin
    real t;
    t = $realtime;
    ref_count++;
    if (measure) begin
      if (first_ref) begin
        first_ref = 0;
        if (t - last_fb < REF_HALF_PS) fb_times.push_back(last_fb);
      end
      ref_times.push_back(t);
      pair();
    end
    if (ref_count % 64 == 0 && log_windows) begin
      $fdisplay(log_fd, "W %0.3f %0.3f %0.3f %0d %0d %0d %0d %0d %0.5f", t / 1000.0,
                win_max, win_min, band, code, locked, lol, cal_err, vc_at(t * 1e-12));
      win_max = -1e18;
      win_min = 1e18;
    end
  end

  // The filter publishes vc only at its own events, so between them it is read from the
  // trajectory and held to the rails, as the ring sees it.
  function automatic real vc_at(real t_s);
    rnm_pkg::traj_t tr;
    real v;
    tr.t0 = analog.vc_t0; tr.a0 = analog.vc_a0; tr.a1 = analog.vc_a1; tr.a2 = analog.vc_a2;
    tr.a3 = analog.vc_a3; tr.tau = analog.vc_tau; tr.p = analog.vc_p;
    v = rnm_pkg::traj_value(tr, t_s);
    return v < 0 ? 0 : (v > rnm_pkg::vdd ? rnm_pkg::vdd : v);
  endfunction

  function automatic void pair();
    real e, t;
    while (ref_times.size() > 0 && fb_times.size() > 0) begin
      t = ref_times[0];
      e = fb_times.pop_front() - ref_times.pop_front();
      if (log_pairs) $fdisplay(log_fd, "P %0.3f %0.3f", t / 1000.0, e);
      if (e > err_max) err_max = e;
      if (e < err_min) err_min = e;
      if (e > win_max) win_max = e;
      if (e < win_min) win_min = e;
    end
    // One clock has stopped: the window is marked with a 1 ms error, and pairing starts over.
    if (ref_times.size() > 4096 || fb_times.size() > 4096) begin
      ref_times.delete();
      fb_times.delete();
      first_ref = 1;
      win_max = 1e9;
    end
  endfunction

  // event log
  always @(locked) $fdisplay(log_fd, "E %0.3f locked %0d", $realtime / 1000.0, locked);
  always @(lol) $fdisplay(log_fd, "E %0.3f lol %0d", $realtime / 1000.0, lol);
  always @(cal_err) $fdisplay(log_fd, "E %0.3f cal_err %0d", $realtime / 1000.0, cal_err);
  always @(preset) $fdisplay(log_fd, "E %0.3f preset %0d", $realtime / 1000.0, preset);
  always @(cp_en) $fdisplay(log_fd, "E %0.3f cp_en %0d", $realtime / 1000.0, cp_en);
  always @(clk_en) $fdisplay(log_fd, "E %0.3f clk_en %0d", $realtime / 1000.0, clk_en);
  always @(msel) $fdisplay(log_fd, "E %0.3f msel %0d", $realtime / 1000.0, msel);
  always @(code) $fdisplay(log_fd, "E %0.3f code %0d", $realtime / 1000.0, code);
endmodule
