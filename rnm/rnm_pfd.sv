// SPDX-License-Identifier: Apache-2.0
// Tristate phase-frequency detector with delayed reset; en low holds it in reset
`timescale 1ps/1fs
module rnm_pfd (
  input  logic ref_clk, fb, en,
  output logic up, dn
);
  import rnm_pkg::*;

  logic resetting;

  initial begin
    load();
    up = 0;
    dn = 0;
    resetting = 0;
  end

  always @(posedge ref_clk) if (en === 1'b1 && !resetting) up = 1;
  always @(posedge fb) if (en === 1'b1 && !resetting) dn = 1;

  always @(posedge up, posedge dn) begin
    if (up && dn && !resetting) begin
      resetting = 1;
      #(pfd_reset_ps);
      up = 0;
      dn = 0;
      resetting = 0;
    end
  end

  always @(en) begin
    if (en !== 1'b1) begin
      up = 0;
      dn = 0;
    end
    if ($isunknown(en) && $realtime > 0) $error("rnm_pfd: en is %b at %0t ps", en, $realtime);
  end
endmodule
