// SPDX-License-Identifier: Apache-2.0
// Analog part of the PLL as real-number models, wired as in pll.sp
`timescale 1ps/1fs
module rnm_pll (
  input  logic       clk_ref,
  input  logic [6:0] band,
  input  logic [1:0] msel,
  input  logic       bias_en, vco_en, cp_en, preset, clk_en,
  input  real        temp,
  // testbench knobs
  input  real        freq_scale, kv_scale, step_scale,
  input  int         band_offset,
  input  logic       fb_kill,
  input  real        fb_jitter_ps,
  input  int         seed,
  input  real        offset_lo, offset_hi,
  output logic       clk_fb, vc_hi, vc_lo,
  output real        vc, f_ring, f_out,
  output logic       out_on,
  output int         code,
  output real        charge_off,
  output int         rail_hits
);
  logic bias_on;
  real  bias_t_on, bias_tau;
  real  vc_t0, vc_a0, vc_a1, vc_a2, vc_a3, vc_tau, vc_p;
  int   vc_epoch;
  real  vlp, half_cycles, i_int, i_lp, off_int, off_lp;
  logic hit, up, dn;

  rnm_bias bias (.en(bias_en), .t_on(bias_t_on), .tau(bias_tau), .on(bias_on));

  rnm_ring ring (
    .en(vco_en), .band, .temp, .bias_on, .bias_t_on, .bias_tau,
    .vc_t0, .vc_a0, .vc_a1, .vc_a2, .vc_a3, .vc_tau, .vc_p, .vc_epoch,
    .half_cycles, .freq_scale, .kv_scale, .step_scale, .band_offset,
    .hit, .freq_hz(f_ring), .code);

  rnm_divider divider (
    .hit, .msel, .en(vco_en), .kill(fb_kill), .jitter_ps(fb_jitter_ps), .seed,
    .half_cycles, .fb(clk_fb));

  rnm_pfd pfd (.ref_clk(clk_ref), .fb(clk_fb), .en(cp_en), .up, .dn);

  rnm_pump #(.LOWPASS(0)) cp_int (
    .up, .dn, .cp_en, .temp, .bias_on, .bias_t_on, .bias_tau, .i_out(i_int), .charge_off(off_int));

  rnm_pump #(.LOWPASS(1)) cp_lp (
    .up, .dn, .cp_en, .temp, .bias_on, .bias_t_on, .bias_tau, .i_out(i_lp), .charge_off(off_lp));

  rnm_filter lpf (
    .i_int, .i_lp, .preset, .temp,
    .vc_t0, .vc_a0, .vc_a1, .vc_a2, .vc_a3, .vc_tau, .vc_p, .vc_epoch,
    .vc_now(vc), .vlp_now(vlp), .rail_hits);

  rnm_vcwin vcwin (
    .ck(clk_ref), .vc_t0, .vc_a0, .vc_a1, .vc_a2, .vc_a3, .vc_tau, .vc_p,
    .offset_lo, .offset_hi, .hi(vc_hi), .lo(vc_lo));

  rnm_outbuf outbuf (.en(clk_en), .ring_on(vco_en), .f_ring, .f_out, .on(out_on));

  assign charge_off = (off_int < 0 ? -off_int : off_int) + (off_lp < 0 ? -off_lp : off_lp);
endmodule
