// SPDX-License-Identifier: Apache-2.0
// Window comparators on vc, clocked by the reference
`timescale 1ps/1fs
module rnm_vcwin (
  input  logic ck,
  input  real  vc_t0, vc_a0, vc_a1, vc_a2, vc_a3, vc_tau, vc_p,
  input  real  offset_lo, offset_hi,   // V, comparator offsets
  output logic hi, lo
);
  import rnm_pkg::*;

  // $realtime is read into a real first: Verilator 5.046 rounds it to whole units inside a product
  function automatic real now_s();
    real t;
    t = $realtime;
    return t * 1e-12;
  endfunction

  traj_t tr;
  real vc;

  initial begin
    load();
    hi = 0;
    lo = 0;
  end

  always @(posedge ck) begin
    tr.t0 = vc_t0; tr.a0 = vc_a0; tr.a1 = vc_a1; tr.a2 = vc_a2; tr.a3 = vc_a3;
    tr.tau = vc_tau; tr.p = vc_p;
    vc = traj_value(tr, now_s());
    if (win_lo_v + offset_lo >= win_hi_v + offset_hi)
      $error("rnm_vcwin: thresholds cross (%g, %g V)", win_lo_v + offset_lo, win_hi_v + offset_hi);
    hi <= vc > win_hi_v + offset_hi;
    lo <= vc < win_lo_v + offset_lo;
  end
endmodule
