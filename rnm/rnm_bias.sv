// SPDX-License-Identifier: Apache-2.0
// Bias: beta multiplier with start-up, modelled by its settling
`timescale 1ps/1fs
module rnm_bias (
  input  logic en,
  output real  t_on,      // s, time en rose; valid while on
  output real  tau,       // s, settling time constant
  output logic on
);
  import rnm_pkg::*;

  // $realtime is read into a real first: Verilator 5.046 rounds it to whole units inside a product
  function automatic real now_s();
    real t;
    t = $realtime;
    return t * 1e-12;
  endfunction

  initial begin
    load();
    on = 0;
    t_on = 0;
    // bias_settle_us is the time to 1 % of the final current
    tau = bias_settle_us * 1e-6 / $ln(100.0);
  end

  always @(posedge en) begin
    t_on = now_s();
    on = 1;
  end

  always @(negedge en) on = 0;

  always @(en)
    if ($isunknown(en) && $realtime > 0) $error("rnm_bias: en is %b at %0t ps", en, $realtime);
endmodule
