// SPDX-License-Identifier: Apache-2.0
// Loss-of-reference detector, clocked by the feedback clock.
//
// A divided copy of the reference, which changes every DIVIDE reference cycles, is synchronised into
// the feedback domain, where a count of feedback cycles since its last change reaches QUIET_CYCLES
// when the reference stops. Each loss flips loss_toggle, and lost stays high until the reference
// domain, running again, has copied that toggle back, so a loss is held however long the reference
// stays away. The reference domain sees the change as a one-cycle returned pulse.
module ref_loss #(
  parameter int QUIET_CYCLES = 64,
  parameter int DIVIDE       = 8
) (
  input  logic clk_ref,
  input  logic rst_ref_n,
  input  logic clk_fb,
  input  logic rst_fb_n,
  output logic lost,
  output logic returned
);

  localparam int QUIET_WIDTH  = $clog2(QUIET_CYCLES + 1);
  localparam int DIVIDE_WIDTH = $clog2(2 * DIVIDE);

  logic [DIVIDE_WIDTH-1:0] ref_divider;
  logic                   loss_ref, loss_last, seen;
  logic                   toggle_fb, toggle_last, seen_fb, loss_toggle;
  logic [QUIET_WIDTH-1:0] quiet;

  // reference domain
  // The feedback clock must sample each level of the divided reference at least once, so it must
  // stay above f_ref / DIVIDE (31 MHz). A toggle on every reference cycle would need it above
  // 250 MHz, and the slow bands in a search run down to about 90 MHz at N = 18.
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n)
      ref_divider <= '0;
    else
      ref_divider <= ref_divider + 1'b1;

  sync2 loss_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(loss_toggle), .q(loss_ref));

  // The copy goes back one cycle after the returned pulse, so that locked is cleared in the
  // reference domain no later than lost falls in the feedback domain.
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      loss_last <= 1'b0;
      seen      <= 1'b0;
      returned  <= 1'b0;
    end else begin
      loss_last <= loss_ref;
      seen      <= loss_last;
      returned  <= loss_ref != loss_last;
    end

  // feedback domain
  sync2 toggle_sync (.clk(clk_fb), .rst_n(rst_fb_n), .d(ref_divider[DIVIDE_WIDTH-1]), .q(toggle_fb));
  sync2 seen_sync (.clk(clk_fb), .rst_n(rst_fb_n), .d(seen), .q(seen_fb));

  always_ff @(posedge clk_fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      toggle_last <= 1'b0;
      quiet       <= '0;
      loss_toggle <= 1'b0;
      lost        <= 1'b0;
    end else begin
      toggle_last <= toggle_fb;
      if (toggle_fb != toggle_last)
        quiet <= '0;
      else if (quiet != QUIET_WIDTH'(QUIET_CYCLES))
        quiet <= quiet + 1'b1;

      if (toggle_fb == toggle_last && quiet == QUIET_WIDTH'(QUIET_CYCLES - 1))
        loss_toggle <= !loss_toggle;

      lost <= loss_toggle != seen_fb;
    end

endmodule
