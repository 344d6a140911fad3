// SPDX-License-Identifier: Apache-2.0
// Start-up and restart sequencer.
//
// After reset the bias runs for BIAS_CYCLES with vc preset, then the ring for START_CYCLES, then a
// band search with the detector disabled; the first search after bias_en that fails, or whose settle
// check ran out, is repeated at once under the same preset. After that the loop closes, and a new
// search starts on a control write, on the reference's return during a search, or when lock has not
// come within RELOCK_WINDOWS windows, unless cal_err is set. While the band override is set nothing
// searches or restarts.
module sequencer #(
  parameter int BIAS_CYCLES    = 512,
  parameter int START_CYCLES   = 32,
  parameter int RELOCK_WINDOWS = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       control_written,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       search_unsettled,
  input  logic       override_en,
  input  logic       bank_end,
  input  logic       locked,
  input  logic       loss,
  input  logic       window_done,
  input  logic       returned,

  output logic [2:0] state,
  output logic       searching,
  output logic       loop_closed,
  output logic       bias_en,
  output logic       vco_en,
  output logic       preset,
  output logic       cp_en,
  output logic       clk_en,
  output logic       search_start,
  output logic       search_check,
  output logic       lol,
  output logic       cal_err
);

  localparam logic [2:0] OFF    = 3'd0;
  localparam logic [2:0] BIAS   = 3'd1;
  localparam logic [2:0] START  = 3'd2;
  localparam logic [2:0] SEARCH = 3'd3;
  localparam logic [2:0] LOOP   = 3'd4;

  localparam int TIMER_WIDTH  = $clog2(BIAS_CYCLES > START_CYCLES ? BIAS_CYCLES : START_CYCLES);
  localparam int RELOCK_WIDTH = $clog2(RELOCK_WINDOWS + 1);

  logic [2:0]              state_next;
  logic [TIMER_WIDTH-1:0]  timer;
  logic [RELOCK_WIDTH-1:0] relock;
  logic                    restart, relock_due, repeat_search, first_search, final_fail;

  assign searching   = state == SEARCH;
  assign loop_closed = state == LOOP;
  assign relock_due  = state == LOOP && relock == RELOCK_WIDTH'(RELOCK_WINDOWS) && !locked && !cal_err
                    && !override_en;

  // next state
  always_comb begin
    state_next    = state;
    restart       = 1'b0;
    repeat_search = 1'b0;
    final_fail    = 1'b0;

    case (state)
      OFF:    if (enable) state_next = BIAS;
      BIAS:   if (timer == TIMER_WIDTH'(BIAS_CYCLES - 1)) state_next = START;
      START:  if (timer == TIMER_WIDTH'(START_CYCLES - 1)) state_next = override_en ? LOOP : SEARCH;
      SEARCH: if (override_en) state_next = LOOP;
              else if (returned) restart = 1'b1;
              else if (search_done && first_search && (search_fail || search_unsettled)) repeat_search = 1'b1;
              else if (search_done) begin
                state_next = LOOP;
                final_fail = search_fail;
              end
      LOOP:   if (relock_due) restart = 1'b1;
      default: state_next = OFF;
    endcase

    if (control_written && !override_en && (state == SEARCH || state == LOOP))
      restart = 1'b1;
    if (restart || repeat_search)
      state_next = SEARCH;
    if (!enable)
      state_next = OFF;
  end

  // state, timer and outputs
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= OFF;
      timer        <= '0;
      relock       <= '0;
      bias_en      <= 1'b0;
      vco_en       <= 1'b0;
      preset       <= 1'b0;
      cp_en        <= 1'b0;
      clk_en       <= 1'b0;
      search_start <= 1'b0;
      search_check <= 1'b0;
      first_search <= 1'b0;
      lol          <= 1'b0;
      cal_err      <= 1'b0;
    end else begin
      state <= state_next;
      timer <= state_next == state ? timer + 1'b1 : '0;

      bias_en      <= state_next != OFF;
      vco_en       <= state_next == START || state_next == SEARCH || state_next == LOOP;
      preset       <= state_next == BIAS || state_next == START || state_next == SEARCH;
      cp_en        <= state_next == LOOP;
      clk_en       <= state_next == LOOP && (clk_en || locked);
      search_start <= state_next == SEARCH && (state != SEARCH || restart || repeat_search);
      search_check <= restart || !repeat_search;

      // the first search after bias_en gets one repeat
      if (state == OFF)
        first_search <= 1'b1;
      else if (state == SEARCH && search_done && !returned)
        first_search <= 1'b0;

      // windows without lock in the closed loop
      if (state_next != LOOP || state != LOOP || locked)
        relock <= '0;
      else if (window_done && relock != RELOCK_WIDTH'(RELOCK_WINDOWS))
        relock <= relock + 1'b1;

      // status flags
      if (state_next == OFF)
        lol <= 1'b0;
      else if (loss)
        lol <= 1'b1;
      else if (locked)
        lol <= 1'b0;

      if (control_written)
        cal_err <= 1'b0;
      else if (final_fail || bank_end)
        cal_err <= 1'b1;
    end

endmodule
