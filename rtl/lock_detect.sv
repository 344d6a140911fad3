// SPDX-License-Identifier: Apache-2.0
// Phase-slip lock detector.
//
// While run is high, the feedback count is taken over contiguous windows of WINDOW_CYCLES reference
// cycles and (count - WINDOW_CYCLES) is added to a running sum, which is the loop's phase slip in
// feedback cycles. LOCK_WINDOWS windows in a row with the sum within +-LOCK_SUM set locked, and a sum
// beyond +-UNLOCK_SUM clears it, reports a loss of lock and restarts the sum from zero.
module lock_detect #(
  parameter int COUNT_WIDTH   = 10,
  parameter int WINDOW_CYCLES = 64,
  parameter int LOCK_WINDOWS  = 4,
  parameter int LOCK_SUM      = 2,
  parameter int UNLOCK_SUM    = 3
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   run,
  input  logic                   restart,
  input  logic [COUNT_WIDTH-1:0] count,
  output logic                   sample,
  output logic                   window_done,
  output logic                   locked,
  output logic                   loss
);

  localparam int TIMER_WIDTH = $clog2(WINDOW_CYCLES);
  localparam int SUM_WIDTH   = COUNT_WIDTH + 2;
  localparam int STREAK_WIDTH = $clog2(LOCK_WINDOWS + 1);

  logic                        started, counted;
  logic [TIMER_WIDTH-1:0]      timer;
  logic signed [SUM_WIDTH-1:0] sum, sum_next;
  logic [STREAK_WIDTH-1:0]     streak;
  logic                        sum_small, sum_large;

  // the first strobe after a start only takes the baseline
  assign sample      = run && !restart && (!started || timer == TIMER_WIDTH'(WINDOW_CYCLES - 1));
  assign window_done = counted;

  assign sum_next = sum + $signed({2'b00, count}) - SUM_WIDTH'(WINDOW_CYCLES);
  assign sum_small = sum_next >= -SUM_WIDTH'(LOCK_SUM) && sum_next <= SUM_WIDTH'(LOCK_SUM);
  assign sum_large = sum_next < -SUM_WIDTH'(UNLOCK_SUM) || sum_next > SUM_WIDTH'(UNLOCK_SUM);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      started <= 1'b0;
      counted <= 1'b0;
      timer   <= '0;
      sum     <= '0;
      streak  <= '0;
      locked  <= 1'b0;
      loss    <= 1'b0;
    end else begin
      loss    <= 1'b0;
      counted <= started && sample;

      if (!run) begin
        started <= 1'b0;
        timer   <= '0;
        sum     <= '0;
        streak  <= '0;
        locked  <= 1'b0;
      end else if (restart) begin
        started <= 1'b0;
        counted <= 1'b0;
        timer   <= '0;
        sum     <= '0;
        streak  <= '0;
        locked  <= 1'b0;
        loss    <= 1'b1;
      end else begin
        started <= 1'b1;
        timer   <= (!started || timer == TIMER_WIDTH'(WINDOW_CYCLES - 1)) ? '0 : timer + 1'b1;

        // one window's count is in
        if (counted) begin
          if (sum_large) begin
            sum    <= '0;
            streak <= '0;
            locked <= 1'b0;
            loss   <= 1'b1;
          end else begin
            sum <= sum_next;
            if (sum_small) begin
              if (streak != STREAK_WIDTH'(LOCK_WINDOWS))
                streak <= streak + 1'b1;
              if (streak >= STREAK_WIDTH'(LOCK_WINDOWS - 1))
                locked <= 1'b1;
            end else begin
              streak <= '0;
            end
          end
        end
      end
    end

endmodule
