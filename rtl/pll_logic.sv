// SPDX-License-Identifier: Apache-2.0
// PLL control logic: sequencer, band search, lock detector, drift tracking and registers.
//
// Everything runs on the reference clock except the feedback counter and the loss-of-reference
// detector, which run on the feedback clock. Each clock domain has its own reset, asserted
// asynchronously by rst_n and released through two flops of its own clock.
module pll_logic #(
  parameter int BIAS_CYCLES    = 512,
  parameter int START_CYCLES   = 32,
  parameter int SETTLE_CYCLES  = 32,
  parameter int TRIAL_CYCLES   = 128,
  parameter int TARGET         = 128,
  parameter int CHECK_EXTRA    = 4,
  parameter int COUNT_WIDTH    = 10,
  parameter int WINDOW_CYCLES  = 64,
  parameter int LOCK_WINDOWS   = 4,
  parameter int LOCK_SUM       = 2,
  parameter int UNLOCK_SUM     = 3,
  parameter int HOLDOFF_CYCLES = 512,
  parameter int RELOCK_WINDOWS = 64,
  parameter int QUIET_CYCLES   = 64
) (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        clk_fb,
  input  logic        vc_hi,
  input  logic        vc_lo,
  input  logic        reg_write,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [6:0]  band,
  output logic [1:0]  msel,
  output logic        bias_en,
  output logic        vco_en,
  output logic        cp_en,
  output logic        preset,
  output logic        clk_en,
  output logic        locked,
  output logic        lol,
  output logic        cal_err
);

  // resets
  logic rst_ref_n, rst_fb_n;

  sync2 ref_reset (.clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n));
  sync2 fb_reset (.clk(clk_fb), .rst_n(rst_n), .d(1'b1), .q(rst_fb_n));

  // registers
  logic                   enable, track_en, override_en, control_written;
  logic [6:0]             override_band;
  logic [2:0]             state;
  logic                   searching, loop_closed;
  logic [COUNT_WIDTH-1:0] count, last_count;
  logic                   locked_ref;

  regs #(.COUNT_WIDTH(COUNT_WIDTH)) registers (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .write(reg_write), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
    .enable, .msel, .track_en, .override_en, .override_band, .control_written,
    .locked(locked_ref), .lol, .cal_err, .state, .last_count, .band
  );

  // feedback count
  logic search_sample, detect_sample;

  fb_counter #(.WIDTH(COUNT_WIDTH)) counter (
    .clk_fb, .rst_fb_n, .clk_ref, .rst_ref_n,
    .sample(search_sample || detect_sample), .count
  );

  // sequencer
  logic search_start, search_check, search_done, search_fail, search_unsettled, trial_done;
  logic bank_end, loss, window_done, returned, ref_lost;

  sequencer #(
    .BIAS_CYCLES(BIAS_CYCLES), .START_CYCLES(START_CYCLES), .RELOCK_WINDOWS(RELOCK_WINDOWS)
  ) control (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .enable, .control_written, .search_done, .search_fail, .search_unsettled, .override_en, .bank_end,
    .locked(locked_ref), .loss, .window_done, .returned,
    .state, .searching, .loop_closed, .bias_en, .vco_en, .preset, .cp_en, .clk_en, .search_start,
    .search_check, .lol, .cal_err
  );

  // band
  logic step_faster, step_slower;

  band_search #(
    .COUNT_WIDTH(COUNT_WIDTH), .SETTLE_CYCLES(SETTLE_CYCLES),
    .TRIAL_CYCLES(TRIAL_CYCLES), .TARGET(TARGET), .CHECK_EXTRA(CHECK_EXTRA)
  ) search (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .start(search_start), .check(search_check), .searching, .override_en, .override_band,
    .step_faster, .step_slower, .count,
    .sample(search_sample), .band, .trial_done, .done(search_done), .fail(search_fail),
    .unsettled(search_unsettled)
  );

  // lock
  lock_detect #(
    .COUNT_WIDTH(COUNT_WIDTH), .WINDOW_CYCLES(WINDOW_CYCLES), .LOCK_WINDOWS(LOCK_WINDOWS),
    .LOCK_SUM(LOCK_SUM), .UNLOCK_SUM(UNLOCK_SUM)
  ) detector (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .run(loop_closed), .restart(returned && loop_closed), .count,
    .sample(detect_sample), .window_done, .locked(locked_ref), .loss
  );

  drift_track #(.HOLDOFF_CYCLES(HOLDOFF_CYCLES)) tracking (
    .clk(clk_ref), .rst_n(rst_ref_n),
    .run(loop_closed && locked_ref), .enable(track_en && !override_en), .window_done,
    .vc_hi, .vc_lo, .band, .step_faster, .step_slower, .bank_end
  );

  // last real window count
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n)
      last_count <= '0;
    else if (trial_done || window_done)
      last_count <= count;

  // loss of the reference
  ref_loss #(.QUIET_CYCLES(QUIET_CYCLES)) reference_watch (
    .clk_ref, .rst_ref_n, .clk_fb, .rst_fb_n, .lost(ref_lost), .returned
  );

  // Cleared from the feedback domain as soon as the reference stops, because the reference-domain
  // flop cannot change without its clock.
  assign locked = locked_ref && !ref_lost;

endmodule
