// Shared parameters and arithmetic of the real-number models
`timescale 1ps/1fs
package rnm_pkg;

  // fitted parameters, read once from plusargs (rnm/params.py writes them)
  real vdd, vref;
  real temp_cold, temp_hot;
  real ring_period0_ps[2];
  real ring_bit_ps[2][7];
  real ring_bit_curve_per_ps[2];
  real ring_kv_rel[2];
  real ring_kv_low_ratio[2];
  real ring_start_tau_ns;
  real icp_int_ua[2], icp_lp_ua[2];
  real leak_vc_na;
  real r1_ohm, c1_f, c2_f, cp_f;
  real opamp_gain_db[2], opamp_ugf_mhz[2];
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

  function automatic void arg_pair(string name, output real pair[2]);
    pair[0] = arg_real({name, "_cold"});
    pair[1] = arg_real({name, "_hot"});
  endfunction

  function automatic void load();
    if (loaded) return;
    if (!$value$plusargs("corner=%s", corner))
      $fatal(1, "rnm: parameter corner missing");
    vdd = arg_real("vdd");
    vref = arg_real("vref");
    temp_cold = arg_real("temp_cold");
    temp_hot = arg_real("temp_hot");
    arg_pair("ring_period0_ps", ring_period0_ps);
    for (int b = 0; b < 7; b++) begin
      ring_bit_ps[0][b] = arg_real($sformatf("ring_bit_ps_cold_%0d", b));
      ring_bit_ps[1][b] = arg_real($sformatf("ring_bit_ps_hot_%0d", b));
    end
    arg_pair("ring_bit_curve_per_ps", ring_bit_curve_per_ps);
    arg_pair("ring_kv_rel", ring_kv_rel);
    arg_pair("ring_kv_low_ratio", ring_kv_low_ratio);
    ring_start_tau_ns = arg_real("ring_start_tau_ns");
    arg_pair("icp_int_ua", icp_int_ua);
    arg_pair("icp_lp_ua", icp_lp_ua);
    leak_vc_na = arg_real("leak_vc_na");
    r1_ohm = arg_real("r1_ohm");
    c1_f = arg_real("c1_f");
    c2_f = arg_real("c2_f");
    cp_f = arg_real("cp_f");
    arg_pair("opamp_gain_db", opamp_gain_db);
    arg_pair("opamp_ugf_mhz", opamp_ugf_mhz);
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
      if (!(ring_kv_low_ratio[k] > 0.2 && ring_kv_low_ratio[k] < 1.8))
        $fatal(1, "rnm: ring_kv_low_ratio %g out of range", ring_kv_low_ratio[k]);
      if (!(icp_int_ua[k] > 0 && icp_lp_ua[k] > 0)) $fatal(1, "rnm: pump currents must be positive");
      if (!(opamp_gain_db[k] > 0 && opamp_ugf_mhz[k] > 0)) $fatal(1, "rnm: op-amp gain and bandwidth must be positive");
    end
    if (!(r1_ohm > 0 && c1_f > 0 && c2_f > 0 && cp_f >= 0)) $fatal(1, "rnm: filter values must be positive");
    if (!(ring_start_tau_ns > 0 && bias_settle_us > 0)) $fatal(1, "rnm: start times must be positive");
    if (!(pfd_reset_ps > 0 && div_delay_ps >= 0)) $fatal(1, "rnm: pfd reset or divider delay out of range");
    if (!(leak_vc_na > -1e4 && leak_vc_na < 1e4)) $fatal(1, "rnm: leakage out of range");
  endfunction

  // linear in temperature between the two fits, held beyond them
  function automatic real at_temp(real pair[2], real temp);
    real share = (temp - temp_cold) / (temp_hot - temp_cold);
    if (share < 0) share = 0;
    if (share > 1) share = 1;
    return pair[0] + share * (pair[1] - pair[0]);
  endfunction

  // period of a band: the bank's added period b gives p0 + b + curve b^2 at each fit
  // temperature, with every bank capacitor scaled by bank_scale
  function automatic real band_period_ps(int code, real temp, real bank_scale = 1.0);
    real pair[2];
    for (int k = 0; k < 2; k++) begin
      real added = 0;
      for (int b = 0; b < 7; b++)
        if (code[b]) added += bank_scale * ring_bit_ps[k][b];
      pair[k] = ring_period0_ps[k] + added + ring_bit_curve_per_ps[k] * added * added;
    end
    return at_temp(pair, temp);
  endfunction

  // Relative tuning law g(vc) = f / f(vref): quadratic inside the window so that the
  // gain at vref and the lower half's share of the window gain are as fitted, and
  // straight beyond the window with the slope of its edge.
  function automatic real tuning(real vc, real kv, real low_ratio);
    real xl = win_lo_v - vref;
    real xh = win_hi_v - vref;
    real curve = kv * (1 - low_ratio) / (low_ratio * (xh + xl) - xl);
    real x = vc - vref;
    real g;
    if (x < xl)
      g = 1 + kv * xl + curve * xl * xl + (kv + 2 * curve * xl) * (x - xl);
    else if (x > xh)
      g = 1 + kv * xh + curve * xh * xh + (kv + 2 * curve * xh) * (x - xh);
    else
      g = 1 + kv * x + curve * x * x;
    return g < 0.05 ? 0.05 : g;
  endfunction

  function automatic real tuning_slope_min(real kv, real low_ratio);
    real xl = win_lo_v - vref;
    real xh = win_hi_v - vref;
    real curve = kv * (1 - low_ratio) / (low_ratio * (xh + xl) - xl);
    real lo = kv + 2 * curve * xl;
    real hi = kv + 2 * curve * xh;
    return lo < hi ? lo : hi;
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

  // Bias and ring start as one factor s(t) = (1 - exp(-tb/taub)) (1 - exp(-tv/tauv))
  // with tb, tv the times since bias_en and vco_en; zero before either.
  typedef struct {
    real t_bias, tau_bias, t_vco, tau_vco;
    bit on;
  } start_t;

  function automatic real start_value(start_t st, real t);
    if (!st.on || t <= st.t_vco || t <= st.t_bias) return 0;
    return (1 - $exp(-(t - st.t_bias) / st.tau_bias)) * (1 - $exp(-(t - st.t_vco) / st.tau_vco));
  endfunction

  // integral of s from t_from to t_to
  function automatic real start_integral(start_t st, real t_from, real t_to);
    real begin_at, ab, av, total;
    if (!st.on) return 0;
    begin_at = st.t_vco > st.t_bias ? st.t_vco : st.t_bias;
    if (t_from < begin_at) t_from = begin_at;
    if (t_to <= t_from) return 0;
    ab = 1.0 / st.tau_bias;
    av = 1.0 / st.tau_vco;
    total = (t_to - t_from);
    total -= primitive_exp(ab, st.t_bias, t_from, t_to);
    total -= primitive_exp(av, st.t_vco, t_from, t_to);
    total += $exp(-ab * (t_from - st.t_bias) - av * (t_from - st.t_vco))
           * (1 - $exp(-(ab + av) * (t_to - t_from))) / (ab + av);
    return total;
  endfunction

  // share of the bias current reached at time t (s)
  function automatic real bias_level(bit on, real t_on, real tau, real t);
    if (!on || t < t_on) return 0;
    return 1 - $exp(-(t - t_on) / tau);
  endfunction

  // integral of exp(-rate (t - origin)) from t_from to t_to
  function automatic real primitive_exp(real rate, real origin, real t_from, real t_to);
    return ($exp(-rate * (t_from - origin)) - $exp(-rate * (t_to - origin))) / rate;
  endfunction

endpackage
