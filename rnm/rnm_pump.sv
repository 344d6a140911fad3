// SPDX-License-Identifier: Apache-2.0
// Charge pump as a switched current: positive on UP (cp_int sources into vc, cp_lp sinks from vg)
`timescale 1ps/1fs
module rnm_pump #(parameter bit LOWPASS = 0) (
  input  logic up, dn,
  input  logic cp_en,           // only for the check that no charge flows while disabled
  input  real  temp,
  input  logic bias_on,
  input  real  bias_t_on, bias_tau,
  output real  i_out,           // A
  output real  charge_off       // C delivered while cp_en was low
);
  import rnm_pkg::*;

  // $realtime is read into a real first: Verilator 5.046 rounds it to whole units inside a product
  function automatic real now_s();
    real t;
    t = $realtime;
    return t * 1e-12;
  endfunction

  real t_last, i_last;

  initial begin
    load();
    i_out = 0;
    i_last = 0;
    t_last = 0;
    charge_off = 0;
  end

  always @(up, dn, cp_en, temp, bias_on) begin
    real now, full;
    now = now_s();
    if (cp_en !== 1'b1) charge_off += i_last * (now - t_last);
    full = 1e-6 * (LOWPASS ? at_temp_via(icp_lp_ua, icp_lp_ua_own, temp)
                           : at_temp_via(icp_int_ua, icp_int_ua_own, temp))
         * bias_level(bias_on, bias_t_on, bias_tau, now);
    i_out = full * ((up === 1'b1 ? 1.0 : 0.0) - (dn === 1'b1 ? 1.0 : 0.0));
    i_last = i_out;
    t_last = now;
    if ($isunknown({up, dn}) && $realtime > 0) $error("rnm_pump: up/dn %b%b at %0t ps", up, dn, $realtime);
  end

  // DR-2: with the detector disabled the pumps must deliver no charge
  always @(up, dn, cp_en)
    if (cp_en === 1'b0 && (up === 1'b1 || dn === 1'b1))
      $error("rnm_pump: %s pump switched on while cp_en is low at %0t ps", LOWPASS ? "lowpass" : "integration", $realtime);
endmodule
