// SPDX-License-Identifier: Apache-2.0
// Drift tracking of the band while the loop is locked.
//
// The window comparator outputs are watched over each lock-detector window. When vc stays above the
// window for a whole window the band steps one code faster, and when it stays below, one code slower.
// A step is followed by at least HOLDOFF_CYCLES before the next, and a step past either end of the
// bank is not taken but reported as bank_end.
module drift_track #(
  parameter int HOLDOFF_CYCLES = 512
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       enable,
  input  logic       window_done,
  input  logic       vc_hi,
  input  logic       vc_lo,
  input  logic [6:0] band,
  output logic       step_faster,
  output logic       step_slower,
  output logic       bank_end
);

  localparam int HOLDOFF_WIDTH = $clog2(HOLDOFF_CYCLES);

  logic                     all_hi, all_lo;
  logic                     whole_hi, whole_lo;
  logic [HOLDOFF_WIDTH-1:0] holdoff;
  logic                     ready, want_faster, want_slower;

  assign whole_hi    = all_hi && vc_hi;
  assign whole_lo    = all_lo && vc_lo;
  assign ready       = holdoff == HOLDOFF_WIDTH'(HOLDOFF_CYCLES - 1);
  assign want_faster = run && enable && ready && window_done && whole_hi && !whole_lo;
  assign want_slower = run && enable && ready && window_done && whole_lo && !whole_hi;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      all_hi      <= 1'b0;
      all_lo      <= 1'b0;
      holdoff     <= HOLDOFF_WIDTH'(HOLDOFF_CYCLES - 1);
      step_faster <= 1'b0;
      step_slower <= 1'b0;
      bank_end    <= 1'b0;
    end else begin
      step_faster <= want_faster && band != 7'd0;
      step_slower <= want_slower && band != 7'd127;
      bank_end    <= (want_faster && band == 7'd0) || (want_slower && band == 7'd127);

      // a window counts only from its first cycle
      if (!run) begin
        all_hi <= 1'b0;
        all_lo <= 1'b0;
      end else if (window_done) begin
        all_hi <= 1'b1;
        all_lo <= 1'b1;
      end else begin
        all_hi <= whole_hi;
        all_lo <= whole_lo;
      end

      if (want_faster || want_slower)
        holdoff <= '0;
      else if (!ready)
        holdoff <= holdoff + 1'b1;
    end

endmodule
