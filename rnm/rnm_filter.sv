// SPDX-License-Identifier: Apache-2.0
// Dual-path loop filter: R1 || C1 around a single-pole op-amp, C2 on top, Cp on vc, preset across C2.
// The state is advanced in closed form from one input change to the next, and vc is published as
// a trajectory vc(u) = a0 + a1 u + a2 exp(-u/tau) + a3 exp(-p u) that the ring integrates.
`timescale 1ps/1fs
module rnm_filter (
  input  real  i_int,           // A into vc (integration pump)
  input  real  i_lp,            // A sunk from vg (lowpass pump), positive raises vlp
  input  logic preset,
  input  real  temp,
  output real  vc_t0, vc_a0, vc_a1, vc_a2, vc_a3, vc_tau, vc_p,
  output int   vc_epoch,
  output real  vc_now, vlp_now,
  output int   rail_hits
);
  import rnm_pkg::*;

  // $realtime is read into a real first: Verilator 5.046 rounds it to whole units inside a product
  function automatic real now_s();
    real t;
    t = $realtime;
    return t * 1e-12;
  endfunction

  // v1: voltage across R1 || C1; vlp: op-amp output; q = (C2 + Cp) vc - C2 vlp
  real v1, vlp, q;
  real t0, v1_end, amp_gain, pole, k_exp, i_q, tau1, c_total;
  bit  shorted;

  function automatic real v1_at(real u);
    return v1_end + (v1 - v1_end) * $exp(-u / tau1);
  endfunction

  function automatic real vlp_at(real u);
    return vref + amp_gain * v1_end + k_exp * $exp(-u / tau1)
         + (vlp - vref - amp_gain * v1_end - k_exp) * $exp(-pole * u);
  endfunction

  // closed-form coefficients for the inputs now in force
  function automatic void plan(real now);
    real a;
    t0 = now;
    a = 10.0 ** (at_temp_via(opamp_gain_db, opamp_gain_db_own, temp) / 20.0);
    amp_gain = a / (1 + a);
    pole = 2.0 * 3.141592653589793 * 1e6 * at_temp_via(opamp_ugf_mhz, opamp_ugf_mhz_own, temp) * (1 + a) / a;
    v1_end = i_lp * r1_ohm;
    if (pole * tau1 < 1.02 && pole * tau1 > 0.98)
      $fatal(1, "rnm_filter: op-amp pole too close to the R1 C1 pole");
    k_exp = pole * amp_gain * (v1 - v1_end) / (pole - 1.0 / tau1);
    i_q = shorted ? 0 : i_int + 1e-9 * at_temp_via(leak_vc_na_ends, leak_vc_na, temp);

    vc_t0 = t0;
    vc_tau = tau1;
    vc_p = pole;
    if (shorted) begin
      vc_a0 = vref + amp_gain * v1_end;
      vc_a1 = 0;
      vc_a2 = k_exp;
      vc_a3 = vlp - vref - amp_gain * v1_end - k_exp;
    end else begin
      vc_a0 = (q + c2_f * (vref + amp_gain * v1_end)) / c_total;
      vc_a1 = i_q / c_total;
      vc_a2 = c2_f * k_exp / c_total;
      vc_a3 = c2_f * (vlp - vref - amp_gain * v1_end - k_exp) / c_total;
    end
    vc_now = shorted ? vlp : (q + c2_f * vlp) / c_total;
    vlp_now = vlp;
    vc_epoch++;
  endfunction

  // advance the state to now under the old inputs, with the rails as hard limits
  function automatic void advance(real now);
    real u = now - t0;
    real v1_new, vlp_new, vc;
    if (u < 0) $fatal(1, "rnm_filter: time ran backwards");
    v1_new = v1_at(u);
    vlp_new = vlp_at(u);
    q += i_q * u;
    v1 = v1_new;
    vlp = vlp_new;
    if (vlp > vdd) begin vlp = vdd; rail_hits++; end
    if (vlp < 0) begin vlp = 0; rail_hits++; end
    if (shorted) q = cp_f * vlp;
    vc = (q + c2_f * vlp) / c_total;
    if (vc > vdd) begin q = c_total * vdd - c2_f * vlp; rail_hits++; end
    if (vc < 0) begin q = -c2_f * vlp; rail_hits++; end
  endfunction

  initial begin
    load();
    tau1 = r1_ohm * c1_f;
    c_total = c2_f + cp_f;
    v1 = 0;
    vlp = vref;
    q = cp_f * vref;
    shorted = 1;
    vc_epoch = 0;
    rail_hits = 0;
    plan(0);
  end

  always @(i_int, i_lp, preset, temp) begin
    real now;
    now = now_s();
    advance(now);
    if (preset === 1'b1) begin
      shorted = 1;
      q = cp_f * vlp;
    end else if (preset === 1'b0) begin
      shorted = 0;
    end else if ($realtime > 0) begin
      $error("rnm_filter: preset is %b at %0t ps", preset, $realtime);
    end
    plan(now);
  end

endmodule
