// SPDX-License-Identifier: Apache-2.0
// Output buffer behind its NAND enable: passes the ring's frequency while enabled
`timescale 1ps/1fs
module rnm_outbuf (
  input  logic en,
  input  logic ring_on,
  input  real  f_ring,
  output real  f_out,
  output logic on
);
  always @(en, ring_on, f_ring) begin
    if ($isunknown(en) && ring_on === 1'b1 && $realtime > 0)
      $error("rnm_outbuf: enable is %b while the ring runs at %0t ps", en, $realtime);
    on = en === 1'b1 && ring_on === 1'b1;
    f_out = on ? f_ring : 0;
  end
endmodule
