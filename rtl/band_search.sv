// SPDX-License-Identifier: Apache-2.0
// Band code register, settle check, binary band search and tracking steps.
//
// Unless told to skip it, a search first counts the ring at the start code over contiguous windows of
// TRIAL_CYCLES until two successive counts agree within one, with at most CHECK_EXTRA counts beyond
// the first two, and reports a check that ran out as unsettled. It then tries seven codes MSB first,
// each after a settling wait, and keeps the bit while the ring is still fast (count above TARGET). The
// chosen code is the slowest fast code plus one, so it and its faster neighbour both have a measured
// count that brackets the target; code 0 is measured as an eighth trial when no bit was kept.
module band_search #(
  parameter int COUNT_WIDTH   = 10,
  parameter int SETTLE_CYCLES = 32,
  parameter int TRIAL_CYCLES  = 128,
  parameter int TARGET        = 128,
  parameter int CHECK_EXTRA   = 4
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic                   check,
  input  logic                   searching,
  input  logic                   override_en,
  input  logic [6:0]             override_band,
  input  logic                   step_faster,
  input  logic                   step_slower,
  input  logic [COUNT_WIDTH-1:0] count,
  output logic                   sample,
  output logic [6:0]             band,
  output logic                   trial_done,
  output logic                   done,
  output logic                   fail,
  output logic                   unsettled
);

  // A strobe takes the feedback counter as it stood two cycles earlier, behind the synchroniser, so
  // the baseline is taken SETTLE_CYCLES + 2 cycles after band changes.
  localparam int SETTLE_END = SETTLE_CYCLES + 1;
  localparam logic [6:0] FIRST_TRIAL = 7'd64;
  localparam int TIMER_WIDTH = $clog2((SETTLE_END > TRIAL_CYCLES ? SETTLE_END : TRIAL_CYCLES) + 1);
  localparam int EXTRA_WIDTH = $clog2(CHECK_EXTRA + 2);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, DECIDE} phase_t;

  phase_t                 phase;
  logic [TIMER_WIDTH-1:0] timer;
  logic [6:0]             code, kept;
  logic [2:0]             bit_index;
  logic                   checking_zero, checking, have_previous;
  logic [EXTRA_WIDTH-1:0] extra;
  logic [COUNT_WIDTH-1:0] previous;
  logic                   fast, on_or_above, agree;

  assign sample = (phase == SETTLE && timer == TIMER_WIDTH'(SETTLE_END))
               || (phase == COUNT && timer == TIMER_WIDTH'(TRIAL_CYCLES - 1));
  assign trial_done  = phase == DECIDE && !checking;
  assign fast        = count > COUNT_WIDTH'(TARGET);
  assign on_or_above = count >= COUNT_WIDTH'(TARGET);
  assign kept        = fast ? band : code;
  assign agree       = (count >= previous ? count - previous : previous - count) <= COUNT_WIDTH'(1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase         <= IDLE;
      timer         <= '0;
      band          <= FIRST_TRIAL;
      code          <= '0;
      bit_index     <= 3'd6;
      checking_zero <= 1'b0;
      checking      <= 1'b0;
      have_previous <= 1'b0;
      extra         <= '0;
      previous      <= '0;
      done          <= 1'b0;
      fail          <= 1'b0;
      unsettled     <= 1'b0;
    end else begin
      done <= 1'b0;
      fail <= 1'b0;

      if (start) begin
        phase         <= SETTLE;
        timer         <= '0;
        code          <= '0;
        bit_index     <= 3'd6;
        checking_zero <= 1'b0;
        checking      <= check;
        have_previous <= 1'b0;
        extra         <= '0;
        unsettled     <= 1'b0;
        band          <= FIRST_TRIAL;
      end else if (!searching && phase != IDLE) begin
        phase <= IDLE;
      end else begin
        case (phase)
          IDLE: begin
            if (override_en)
              band <= override_band;
            else if (step_faster)
              band <= band - 1'b1;
            else if (step_slower)
              band <= band + 1'b1;
          end

          SETTLE: begin
            timer <= timer + 1'b1;
            if (timer == TIMER_WIDTH'(SETTLE_END)) begin
              timer <= '0;
              phase <= COUNT;
            end
          end

          COUNT: begin
            timer <= timer + 1'b1;
            if (timer == TIMER_WIDTH'(TRIAL_CYCLES - 1))
              phase <= DECIDE;
          end

          DECIDE: begin
            timer <= '0;
            phase <= SETTLE;

            // settle check at the start code, windows back to back
            if (checking) begin
              previous      <= count;
              have_previous <= 1'b1;
              if (have_previous && (agree || extra == EXTRA_WIDTH'(CHECK_EXTRA))) begin
                checking  <= 1'b0;
                unsettled <= !agree;
              end else begin
                phase <= COUNT;
                timer <= TIMER_WIDTH'(1);
                if (have_previous)
                  extra <= extra + 1'b1;
              end

            // code 0, measured only when no bit was kept
            end else if (checking_zero) begin
              phase <= IDLE;
              done  <= 1'b1;
              fail  <= !on_or_above;
              band  <= on_or_above ? 7'd1 : 7'd0;
            end else if (bit_index != 3'd0) begin
              code      <= kept;
              bit_index <= bit_index - 1'b1;
              band      <= kept | (7'd1 << (bit_index - 1'b1));
            end else if (kept == 7'd127) begin
              phase <= IDLE;
              done  <= 1'b1;
              fail  <= 1'b1;
              band  <= 7'd127;
            end else if (kept == 7'd0) begin
              checking_zero <= 1'b1;
              band          <= 7'd0;
            end else begin
              phase <= IDLE;
              done  <= 1'b1;
              band  <= kept + 1'b1;
            end
          end

          default: phase <= IDLE;
        endcase
      end
    end

endmodule
