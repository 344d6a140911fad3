// SPDX-License-Identifier: Apache-2.0
// div2 and div69 together: divide by N = 2 (6 + msel) with a delay
`timescale 1ps/1fs
module rnm_divider (
  input  logic       hit,       // toggles every half count of ring cycles
  input  logic [1:0] msel,
  input  logic       en,
  // testbench knobs: a dead output and seeded jitter on rising edges
  input  logic       kill,
  input  real        jitter_ps,
  input  int         seed,
  output real        half_cycles,
  output logic       fb
);
  import rnm_pkg::*;

  logic state;
  int unsigned lfsr = 0;
  real delay_ps;

  initial begin
    load();
    fb = 0;
    state = 0;
  end

  // standard normal sample from a 32-bit xorshift
  function automatic real gauss();
    real u1, u2;
    if (lfsr == 0) lfsr = seed == 0 ? 32'h1 : seed;
    lfsr ^= lfsr << 13; lfsr ^= lfsr >> 17; lfsr ^= lfsr << 5;
    u1 = (real'(lfsr) + 1.0) / 4294967297.0;
    lfsr ^= lfsr << 13; lfsr ^= lfsr >> 17; lfsr ^= lfsr << 5;
    u2 = real'(lfsr) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  assign half_cycles = $isunknown(msel) ? 6.0 : 6.0 + real'(msel);

  always @(msel)
    if ($isunknown(msel) && $realtime > 0) $error("rnm_divider: msel is %b at %0t ps", msel, $realtime);

  always @(negedge en) state = 0;

  always @(posedge hit, negedge hit) begin
    state = ~state;
    delay_ps = div_delay_ps;
    if (state && jitter_ps > 0) delay_ps += jitter_ps * gauss();
    if (delay_ps < 0) delay_ps = 0;
    launch(state & ~kill, delay_ps);
  end

  // A delayed nonblocking assignment is avoided here: Verilator 5.046 adds up successive delays.
  task automatic launch(logic value, real delay);
    fork
      begin
        #(delay);
        fb = value & ~kill;
      end
    join_none
  endtask

  always @(kill) if (kill) fb = 0;
endmodule
