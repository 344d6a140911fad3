// SPDX-License-Identifier: Apache-2.0
// Shared parameters and arithmetic of the real-number models
`timescale 1ps/1fs
package rnm_pkg;

  // fitted parameters, read once from plusargs (rnm/params.py writes them)
  real vdd, vref;
  real temp_cold, temp_hot, temp_own;
  real ring_period0_ps[2];
  real ring_bit_ps[2][7];
  real ring_bit_curve_per_ps[2];
  real ring_kv_rel[2];
  // tuning curve of the 4 GHz band: f / f(vref) at fitted control voltages, rising
  localparam int TUNE_POINTS = 9;
  real ring_tune_v[TUNE_POINTS];
  real ring_tune_rel[2][TUNE_POINTS];
  real ring_tune_rel_own[TUNE_POINTS];
  real ring_start_us, ring_start_half_us;
  real icp_int_ua[2], icp_lp_ua[2];
  real leak_vc_na, leak_vc_na_ends[2];
  real r1_ohm, c1_f, c2_f, cp_f;
  real opamp_gain_db[2], opamp_ugf_mhz[2];
  // the same at the corner's own temperature, the fit's third point
  real ring_period0_ps_own, ring_bit_ps_own[7], ring_bit_curve_per_ps_own;
  real ring_kv_rel_own, icp_int_ua_own, icp_lp_ua_own;
  real opamp_gain_db_own, opamp_ugf_mhz_own;
  real pfd_reset_ps, div_delay_ps;
  real win_lo_v, win_hi_v;
  real bias_settle_us;
  string corner;
  bit loaded = 0;

  function automatic real arg_real(string name);
    string text;
    real value;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "rnm: parameter %s missing", name);
    if ($sscanf(text, "%f", value) != 1)
      $fatal(1, "rnm: parameter %s unparsable: '%s'", name, text);
    if (value != value)
      $fatal(1, "rnm: parameter %s is not a number", name);
    return value;
  endfunction

  function automatic void arg_pair(string name, output real pair[2], output real own);
    pair[0] = arg_real({name, "_cold"});
    pair[1] = arg_real({name, "_hot"});
    own = arg_real({name, "_own"});
  endfunction

  function automatic void load();
    if (loaded) return;
    if (!$value$plusargs("corner=%s", corner))
      $fatal(1, "rnm: parameter corner missing");
    vdd = arg_real("vdd");
    vref = arg_real("vref");
    temp_cold = arg_real("temp_cold");
    temp_hot = arg_real("temp_hot");
    temp_own = arg_real("temp_c");
    arg_pair("ring_period0_ps", ring_period0_ps, ring_period0_ps_own);
    for (int b = 0; b < 7; b++) begin
      ring_bit_ps[0][b] = arg_real($sformatf("ring_bit_ps_cold_%0d", b));
      ring_bit_ps[1][b] = arg_real($sformatf("ring_bit_ps_hot_%0d", b));
      ring_bit_ps_own[b] = arg_real($sformatf("ring_bit_ps_own_%0d", b));
    end
    arg_pair("ring_bit_curve_per_ps", ring_bit_curve_per_ps, ring_bit_curve_per_ps_own);
    arg_pair("ring_kv_rel", ring_kv_rel, ring_kv_rel_own);
    for (int k = 0; k < TUNE_POINTS; k++) begin
      ring_tune_v[k] = arg_real($sformatf("ring_tune_v_%0d", k));
      ring_tune_rel[0][k] = arg_real($sformatf("ring_tune_rel_cold_%0d", k));
      ring_tune_rel[1][k] = arg_real($sformatf("ring_tune_rel_hot_%0d", k));
      ring_tune_rel_own[k] = arg_real($sformatf("ring_tune_rel_own_%0d", k));
    end
    ring_start_us = arg_real("ring_start_us");
    ring_start_half_us = arg_real("ring_start_half_us");
    arg_pair("icp_int_ua", icp_int_ua, icp_int_ua_own);
    arg_pair("icp_lp_ua", icp_lp_ua, icp_lp_ua_own);
    leak_vc_na = arg_real("leak_vc_na");
    leak_vc_na_ends[0] = arg_real("leak_vc_na_cold");
    leak_vc_na_ends[1] = arg_real("leak_vc_na_hot");
    r1_ohm = arg_real("r1_ohm");
    c1_f = arg_real("c1_f");
    c2_f = arg_real("c2_f");
    cp_f = arg_real("cp_f");
    arg_pair("opamp_gain_db", opamp_gain_db, opamp_gain_db_own);
    arg_pair("opamp_ugf_mhz", opamp_ugf_mhz, opamp_ugf_mhz_own);
    pfd_reset_ps = arg_real("pfd_reset_ps");
    div_delay_ps = arg_real("div_delay_ps");
    win_lo_v = arg_real("win_lo_v");
    win_hi_v = arg_real("win_hi_v");
    bias_settle_us = arg_real("bias_settle_us");
    check();
    loaded = 1;
  endfunction

  // values the models cannot run with
  function automatic void check();
    if (!(vdd > 0.3 && vdd < 1.5)) $fatal(1, "rnm: vdd %g V out of range", vdd);
    if (!(vref > 0 && vref < vdd)) $fatal(1, "rnm: vref %g V outside the supply", vref);
    if (!(temp_hot > temp_cold)) $fatal(1, "rnm: fit temperatures not increasing");
    if (!(temp_own >= temp_cold && temp_own <= temp_hot)) $fatal(1, "rnm: corner temperature outside the fit");
    if (!(win_lo_v < vref && vref < win_hi_v && win_lo_v > 0 && win_hi_v < vdd))
      $fatal(1, "rnm: window %g..%g V does not hold vref %g V", win_lo_v, win_hi_v, vref);
    for (int k = 0; k < 2; k++) begin
      if (!(ring_period0_ps[k] > 0)) $fatal(1, "rnm: ring_period0_ps must be positive");
      for (int b = 0; b < 7; b++)
        if (!(ring_bit_ps[k][b] > 0)) $fatal(1, "rnm: ring_bit_ps must be positive (a higher code is slower)");
      if (!(ring_kv_rel[k] > 0)) $fatal(1, "rnm: ring_kv_rel must be positive");
      if (ring_bit_curve_per_ps[k] * 2 * (ring_bit_ps[k][0] + ring_bit_ps[k][1] + ring_bit_ps[k][2]
          + ring_bit_ps[k][3] + ring_bit_ps[k][4] + ring_bit_ps[k][5] + ring_bit_ps[k][6]) < -0.5)
        $fatal(1, "rnm: ring_bit_curve_per_ps bends the bank back on itself");
      if (!(icp_int_ua[k] > 0 && icp_lp_ua[k] > 0)) $fatal(1, "rnm: pump currents must be positive");
      if (!(opamp_gain_db[k] > 0 && opamp_ugf_mhz[k] > 0)) $fatal(1, "rnm: op-amp gain and bandwidth must be positive");
    end
    for (int b = 0; b < 7; b++)
      if (!(ring_bit_ps_own[b] > 0)) $fatal(1, "rnm: ring_bit_ps must be positive (a higher code is slower)");
    if (!(ring_period0_ps_own > 0 && ring_kv_rel_own > 0 && icp_int_ua_own > 0 && icp_lp_ua_own > 0
          && opamp_gain_db_own > 0 && opamp_ugf_mhz_own > 0))
      $fatal(1, "rnm: a value at the corner's own temperature is not positive");
    for (int k = 0; k < TUNE_POINTS; k++) begin
      if (k > 0 && !(ring_tune_v[k] > ring_tune_v[k - 1]))
        $fatal(1, "rnm: ring_tune_v must rise");
      if (k > 0 && !(ring_tune_rel[0][k] > ring_tune_rel[0][k - 1] && ring_tune_rel[1][k] > ring_tune_rel[1][k - 1]
                     && ring_tune_rel_own[k] > ring_tune_rel_own[k - 1]))
        $fatal(1, "rnm: ring_tune_rel must rise with vc");
      if (!(ring_tune_rel[0][k] > 0 && ring_tune_rel[1][k] > 0 && ring_tune_rel_own[k] > 0))
        $fatal(1, "rnm: ring_tune_rel must be positive");
    end
    if (!(ring_tune_v[0] < win_lo_v && ring_tune_v[TUNE_POINTS - 1] > win_hi_v))
      $fatal(1, "rnm: the tuning curve %g..%g V does not span the window", ring_tune_v[0], ring_tune_v[TUNE_POINTS - 1]);
    if (!(r1_ohm > 0 && c1_f > 0 && c2_f > 0 && cp_f >= 0)) $fatal(1, "rnm: filter values must be positive");
    if (!(ring_start_half_us > 0 && ring_start_us > ring_start_half_us && bias_settle_us > 0))
      $fatal(1, "rnm: start times must be positive, with the ring's half time before its 1 %% time");
    if (!(pfd_reset_ps > 0 && div_delay_ps >= 0)) $fatal(1, "rnm: pfd reset or divider delay out of range");
    for (int k = 0; k < 2; k++)
      if (!(leak_vc_na_ends[k] > -1e4 && leak_vc_na_ends[k] < 1e4)) $fatal(1, "rnm: leakage out of range");
    if (!(leak_vc_na > -1e4 && leak_vc_na < 1e4)) $fatal(1, "rnm: leakage out of range");
  endfunction

  // linear in temperature between the two fits, held beyond them
  function automatic real at_temp(real pair[2], real temp);
    real share = (temp - temp_cold) / (temp_hot - temp_cold);
    if (share < 0) share = 0;
    if (share > 1) share = 1;
    return pair[0] + share * (pair[1] - pair[0]);
  endfunction

  // Through the corner's own temperature as well when it lies between the ends, since the
  // ring's period is far from linear in temperature (at tt, 5.8 ps off the straight line at 25 C).
  function automatic real at_temp_via(real pair[2], real own, real temp);
    if (temp_own <= temp_cold || temp_own >= temp_hot) return at_temp(pair, temp);
    if (temp <= temp_own)
      return own + (pair[0] - own) * (temp_own - (temp < temp_cold ? temp_cold : temp)) / (temp_own - temp_cold);
    return own + (pair[1] - own) * ((temp > temp_hot ? temp_hot : temp) - temp_own) / (temp_hot - temp_own);
  endfunction

  // period of a band: the bank's added period b gives p0 + b + curve b^2 at each fit
  // temperature, with every bank capacitor scaled by bank_scale
  function automatic real bank_period_ps(int code, real p0, real bits[7], real curve, real bank_scale);
    real added = 0;
    for (int b = 0; b < 7; b++)
      if (code[b]) added += bank_scale * bits[b];
    return p0 + added + curve * added * added;
  endfunction

  function automatic real band_period_ps(int code, real temp, real bank_scale = 1.0);
    real pair[2], bits[7];
    for (int k = 0; k < 2; k++) begin
      for (int b = 0; b < 7; b++) bits[b] = ring_bit_ps[k][b];
      pair[k] = bank_period_ps(code, ring_period0_ps[k], bits, ring_bit_curve_per_ps[k], bank_scale);
    end
    return at_temp_via(pair, bank_period_ps(code, ring_period0_ps_own, ring_bit_ps_own,
                                            ring_bit_curve_per_ps_own, bank_scale), temp);
  endfunction

  // Relative tuning law g(vc) = f / f(vref) at one temperature: the fitted points, each
  // interpolated in temperature, with the slope about vref scaled by kv_scale
  function automatic void tune_table(real temp, real kv_scale, output real g[TUNE_POINTS]);
    real pair[2];
    for (int k = 0; k < TUNE_POINTS; k++) begin
      pair[0] = ring_tune_rel[0][k];
      pair[1] = ring_tune_rel[1][k];
      g[k] = 1 + kv_scale * (at_temp_via(pair, ring_tune_rel_own[k], temp) - 1);
    end
  endfunction

  // straight between the points and beyond the outer ones with the end segment's slope
  function automatic real tuning(real vc, real g[TUNE_POINTS]);
    int k = 0;
    real value;
    while (k < TUNE_POINTS - 2 && vc > ring_tune_v[k + 1]) k++;
    value = g[k] + (g[k + 1] - g[k]) * (vc - ring_tune_v[k]) / (ring_tune_v[k + 1] - ring_tune_v[k]);
    return value < 0.05 ? 0.05 : value;
  endfunction

  function automatic real tuning_slope_min(real g[TUNE_POINTS]);
    real lowest = (g[1] - g[0]) / (ring_tune_v[1] - ring_tune_v[0]);
    for (int k = 1; k < TUNE_POINTS - 1; k++)
      if ((g[k + 1] - g[k]) / (ring_tune_v[k + 1] - ring_tune_v[k]) < lowest)
        lowest = (g[k + 1] - g[k]) / (ring_tune_v[k + 1] - ring_tune_v[k]);
    return lowest;
  endfunction

  // Control-voltage trajectory between filter events, time in s from t0:
  // vc(u) = a0 + a1 u + a2 exp(-u/tau) + a3 exp(-p u)
  typedef struct {
    real t0, a0, a1, a2, a3, tau, p;
  } traj_t;

  function automatic real traj_value(traj_t tr, real t);
    real u = t - tr.t0;
    return tr.a0 + tr.a1 * u + tr.a2 * $exp(-u / tr.tau) + tr.a3 * $exp(-tr.p * u);
  endfunction

  function automatic real traj_integral(traj_t tr, real t_from, real t_to);
    real u0 = t_from - tr.t0;
    real u1 = t_to - tr.t0;
    return tr.a0 * (u1 - u0) + 0.5 * tr.a1 * (u1 * u1 - u0 * u0)
         + tr.a2 * tr.tau * ($exp(-u0 / tr.tau) - $exp(-u1 / tr.tau))
         + tr.a3 / tr.p * ($exp(-tr.p * u0) - $exp(-tr.p * u1));
  endfunction

  // The ring's tail current from bias_en, as a share of its final value. Its gate charges
  // through the filter and the current goes nearly exponentially with the gate voltage, so the
  // share is exp(-k exp(-t/tau)), with k and tau set by the fitted times to 50 % and 99 %.
  typedef struct {
    real t_bias, t_vco, tau, k, span;
    bit on;
  } start_t;

  function automatic void start_fit(inout start_t st);
    st.tau = (ring_start_us - ring_start_half_us) * 1e-6 / $ln($ln(2.0) / -$ln(0.99));
    st.k = $ln(2.0) * $exp(ring_start_half_us * 1e-6 / st.tau);
    // Past span from bias_en the share is one within 1e-12. Long runs take that branch, since
    // exp() of a large negative argument is slow where it underflows.
    st.span = st.tau * $ln(st.k * 1e12);
  endfunction

  function automatic real start_share(start_t st, real t);
    real x;
    if (t <= st.t_bias) return 0;
    if (t - st.t_bias > st.span) return 1.0;
    x = st.k * $exp(-(t - st.t_bias) / st.tau);
    return x < 1e-12 ? 1.0 : $exp(-x);
  endfunction

  function automatic real start_value(start_t st, real t);
    if (!st.on || t <= st.t_vco) return 0;
    return start_share(st, t);
  endfunction

  // integral of the start share from t_from to t_to, by Simpson's rule where it still moves
  function automatic real start_integral(start_t st, real t_from, real t_to);
    int segments;
    real h, total;
    if (!st.on) return 0;
    if (t_from < st.t_vco) t_from = st.t_vco;
    if (t_from < st.t_bias) t_from = st.t_bias;
    if (t_to <= t_from) return 0;
    if (t_from - st.t_bias > st.span) return t_to - t_from;
    segments = 2 * (2 + int'(10.0 * (t_to - t_from) / st.tau));
    if (segments > 4000) segments = 4000;
    h = (t_to - t_from) / segments;
    total = start_share(st, t_from) + start_share(st, t_to);
    for (int i = 1; i < segments; i++)
      total += (i % 2 ? 4.0 : 2.0) * start_share(st, t_from + i * h);
    return total * h / 3.0;
  endfunction

  // share of the bias current reached at time t (s)
  function automatic real bias_level(bit on, real t_on, real tau, real t);
    if (!on || t < t_on) return 0;
    if (t - t_on > 40 * tau) return 1;
    return 1 - $exp(-(t - t_on) / tau);
  endfunction

endpackage
