// SPDX-License-Identifier: Apache-2.0
// Ring oscillator: frequency from band, vc and temperature, edges from accumulated phase
`timescale 1ps/1fs
module rnm_ring (
  input  logic       en,
  input  logic [6:0] band,
  input  real        temp,
  input  logic       bias_on,
  input  real        bias_t_on, bias_tau,
  // control-voltage trajectory from the filter
  input  real        vc_t0, vc_a0, vc_a1, vc_a2, vc_a3, vc_tau, vc_p,
  input  int         vc_epoch,
  // ring cycles between two requested hits (the divider's half count)
  input  real        half_cycles,
  // testbench knobs
  input  real        freq_scale, kv_scale, step_scale,
  input  int         band_offset,
  output logic       hit,
  output real        freq_hz,
  output int         code
);
  import rnm_pkg::*;

  // $realtime is read into a real first: Verilator 5.046 rounds it to whole units inside a product
  function automatic real now_s();
    real t;
    t = $realtime;
    return t * 1e-12;
  endfunction

  traj_t  tr;
  start_t st;
  real    f_band;
  real    g[TUNE_POINTS];
  real    t_last, phase, need;

  initial begin
    load();
    hit = 0;
    phase = 0;
    t_last = 0;
    freq_hz = 0;
    code = 0;
    st.on = 0;
    st.t_bias = 0;
    st.t_vco = 0;
    start_fit(st);
    tr.t0 = 0; tr.a0 = vref; tr.a1 = 0; tr.a2 = 0; tr.a3 = 0; tr.tau = 1e-9; tr.p = 1e9;
    f_band = 1e9;
    for (int k = 0; k < TUNE_POINTS; k++) g[k] = 1;
  end

  // cycles accumulated from t_from to t_to with the present settings
  function automatic real cycles(real t_from, real t_to);
    real s, mean_vc;
    if (t_to <= t_from) return 0;
    s = start_integral(st, t_from, t_to);
    if (s <= 0) return 0;
    mean_vc = traj_integral(tr, t_from, t_to) / (t_to - t_from);
    return f_band * s * tuning(rail(mean_vc), g);
  endfunction

  function automatic real rate(real t);
    return f_band * start_value(st, t) * tuning(rail(traj_value(tr, t)), g);
  endfunction

  // The filter clamps vc to the rails only at its events, so a pulse on the lowpass path can
  // carry the trajectory past a rail in between. The ring sees the rail there.
  function automatic real rail(real vc);
    return vc < 0 ? 0 : (vc > vdd ? vdd : vc);
  endfunction

  // Time from now (s) until the phase reaches need, negative when it never will. The guess (s) is
  // the hit planned before the last settings change, or 0 for none. A millionth of a cycle is
  // well inside the 1 fs time step.
  function automatic real time_to_hit(real now, real guess);
    real lo = 0, hi = -1, step, got, slope, trial, guess_rate;
    if (!st.on) return -1;
    if (need - phase <= 0) return 0;
    trial = guess;
    if (!(trial > 0)) begin
      guess_rate = rate(now);
      if (guess_rate < 1e6) guess_rate = f_band * 0.05;
      trial = (need - phase) / guess_rate;
    end
    // safeguarded Newton, doubling until the hit is bracketed
    for (int k = 0; k < 140; k++) begin
      got = cycles(now, now + trial) - (need - phase);
      if (got < 1e-6 && got > -1e-6) return trial;
      if (got > 0) hi = trial; else lo = trial;
      if (hi > 0 && hi - lo < 1e-17) return hi;
      slope = rate(now + trial);
      step = slope > 0 ? trial - got / slope : -1;
      if (hi < 0) trial = step > lo ? step : 2 * lo;
      else trial = (step > lo && step < hi) ? step : 0.5 * (lo + hi);
    end
    return hi > 0 ? hi : -1;
  endfunction

  function automatic void settle_to(real now);
    phase += cycles(t_last, now);
    t_last = now;
  endfunction

  function automatic void adopt(real now);
    int c;
    c = int'(band) + band_offset;
    if (c < 0) c = 0;
    if (c > 127) c = 127;
    code = c;
    f_band = freq_scale * 1e12 / band_period_ps(c, temp, step_scale);
    tune_table(temp, kv_scale, g);
    tr.t0 = vc_t0; tr.a0 = vc_a0; tr.a1 = vc_a1; tr.a2 = vc_a2; tr.a3 = vc_a3;
    tr.tau = vc_tau; tr.p = vc_p;
    st.t_bias = bias_t_on;
    need = half_cycles;
    freq_hz = rate(now);
  endfunction

  // every input change: advance with the old settings, then take the new ones
  always @(vc_epoch, band, en, temp, bias_on, half_cycles, freq_scale, kv_scale, step_scale, band_offset) begin
    real now;
    now = now_s();
    settle_to(now);
    if (en === 1'b1 && !st.on) begin
      if (!bias_on) $error("rnm_ring: enabled at %0t ps with the bias off", $realtime);
      // taken again here, so that a bench can set the start times after load()
      start_fit(st);
      st.on = 1;
      st.t_vco = now;
      phase = 0;
    end else if (en !== 1'b1 && st.on) begin
      if (en !== 1'b0) $error("rnm_ring: en is %b at %0t ps", en, $realtime);
      st.on = 0;
      phase = 0;
    end
    if (st.on && $isunknown(band)) $error("rnm_ring: band is %b at %0t ps", band, $realtime);
    if (!(freq_scale > 0 && kv_scale > 0 && step_scale > 0)) $fatal(1, "rnm_ring: knobs must be positive");
    if (half_cycles < 1) $fatal(1, "rnm_ring: divider asks for %g cycles", half_cycles);
    adopt(now);
    if (tuning_slope_min(g) <= 0)
      $fatal(1, "rnm_ring: tuning curve turns over inside the window");
    plan_hit();
    start_timer();
  end

  // Hit timers. A timer that wakes before the hit sleeps on to it, and a new one is started only
  // when the hit moves ahead of every timer asleep. Killing and restarting a timer on every
  // settings change cost most of a long run's time in Verilator's process handling.
  real t_hit = -1;
  real timers[$];

  function automatic bit timer_by(real t);
    foreach (timers[k]) if (timers[k] <= t + 1e-3) return 1;
    return 0;
  endfunction

  function automatic void plan_hit();
    real now, dt;
    now = $realtime;
    dt = time_to_hit(now * 1e-12, t_hit > now ? (t_hit - now) * 1e-12 : 0);
    t_hit = dt < 0 ? -1 : now + dt * 1e12;
  endfunction

  // a timer's next wake (ps) after it woke at a time, or -1 when it may end
  function automatic real on_wake(real at);
    real now;
    now = $realtime;
    foreach (timers[k])
      if (timers[k] == at) begin
        timers.delete(k);
        break;
      end
    if (t_hit < 0) return -1;
    if (t_hit <= now + 1e-3) begin
      settle_to(now_s());
      phase = phase - need;
      if (phase > 1e-4 || phase < -1e-4)
        $error("rnm_ring: phase off by %g cycles at a hit", phase);
      freq_hz = rate(now_s());
      hit = ~hit;
      t_hit = -1;
      plan_hit();
      if (t_hit < 0) return -1;
    end
    if (timer_by(t_hit)) return -1;
    timers.push_back(t_hit);
    return t_hit;
  endfunction

  task automatic start_timer();
    if (t_hit < 0 || timer_by(t_hit)) return;
    timers.push_back(t_hit);
    fork
      begin
        real at, now;
        at = t_hit;
        while (at >= 0) begin
          now = $realtime;
          #(at > now ? at - now : 0.0);
          at = on_wake(at);
        end
      end
    join_none
  endtask
endmodule
