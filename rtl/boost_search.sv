// Boost search by edge margin

module boost_search #(
  parameter int RELOCK_WORDS = 8,
  parameter int SETTLE_WORDS = 1,
  parameter int WINDOW_WORDS = 8,
  parameter int SCAN_SPAN = 8
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic              count_valid,
  input  logic [4:0]        early_count,
  input  logic [4:0]        late_count,
  input  logic [4:0]        transition_count,
  input  logic              pie_settled,
  output logic              busy,
  output logic [2:0]        boost_target,
  output logic signed [4:0] scan,
  output logic              vote_enable,
  output logic              done,
  output logic              stalled,
  output logic [2:0]        best,
  output logic [47:0]       margins
);
  typedef enum logic [1:0] {IDLE, RELOCK, SETTLE, COUNT} state_t;

  state_t     state;
  logic [5:0] words;
  logic [7:0] early_total, late_total, transition_total;
  logic [4:0] width;
  logic [5:0] margin [8];
  logic       finishing, ranking, picking;
  logic       window_end, crossing, silent;

  assign busy = state != IDLE || finishing || ranking || picking;
  assign vote_enable = state == IDLE || state == RELOCK;
  assign window_end = count_valid && state == COUNT && words == WINDOW_WORDS - 1;

  // Totals of a window cannot wrap, so a sum is zero only when both its terms are
  assign crossing = (early_total != 0 || early_count != 0) && (late_total != 0 || late_count != 0);
  assign silent = transition_total == 0 && transition_count == 0;

  always_comb
    for (int b = 0; b < 8; b++)
      margins[6*b +: 6] = margin[b];

  // Widest margin, the middle of a run of equal ones
  // The margins are written in boost order, so the widest and the ends of its run are kept up
  // to date one margin a cycle, and the pick takes two more cycles after the last margin.
  logic       scored;
  logic [5:0] score, top;
  logic [2:0] score_index, first, last, middle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      words <= '0;
      boost_target <= '0;
      scan <= '0;
      width <= '0;
      early_total <= '0;
      late_total <= '0;
      transition_total <= '0;
      done <= 1'b0;
      finishing <= 1'b0;
      ranking <= 1'b0;
      picking <= 1'b0;
      stalled <= 1'b0;
      best <= '0;
      scored <= 1'b0;
      score <= '0;
      score_index <= '0;
      top <= '0;
      first <= '0;
      last <= '0;
      middle <= '0;
      for (int b = 0; b < 8; b++)
        margin[b] <= '0;
    end else begin
      done <= picking;
      picking <= ranking;
      ranking <= finishing;
      finishing <= 1'b0;
      scored <= 1'b0;
      stalled <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            state <= RELOCK;
            boost_target <= '0;
            scan <= '0;
            words <= '0;
            for (int b = 0; b < 8; b++)
              margin[b] <= '0;
          end

        // Let the loop settle at this boost code
        RELOCK:
          if (count_valid) begin
            words <= words + 6'd1;
            if (words == RELOCK_WORDS - 1) begin
              state <= SETTLE;
              scan <= -5'(SCAN_SPAN);
              width <= '0;
              words <= '0;
            end
          end

        // Votes masked, the integral path keeps both codes turning
        SETTLE:
          if (count_valid) begin
            if (words < SETTLE_WORDS)
              words <= words + 6'd1;
            else if (pie_settled) begin
              state <= COUNT;
              words <= '0;
              early_total <= '0;
              late_total <= '0;
              transition_total <= '0;
            end
          end

        COUNT:
          if (count_valid) begin
            words <= words + 6'd1;
            early_total <= early_total + 8'(early_count);
            late_total <= late_total + 8'(late_count);
            transition_total <= transition_total + 8'(transition_count);
            if (window_end) begin
              words <= '0;
              if (silent) begin
                state <= IDLE;
                scan <= '0;
                stalled <= 1'b1;
              end else if (scan == 5'(SCAN_SPAN)) begin
                margin[boost_target] <= 6'd32 - 6'(width) - 6'(crossing);
                scored <= 1'b1;
                score <= 6'd32 - 6'(width) - 6'(crossing);
                score_index <= boost_target;
                scan <= '0;
                if (boost_target == 3'd7) begin
                  state <= IDLE;
                  finishing <= 1'b1;
                end else begin
                  state <= RELOCK;
                  boost_target <= boost_target + 3'd1;
                end
              end else begin
                state <= SETTLE;
                width <= width + 5'(crossing);
                scan <= scan + 5'sd1;
              end
            end
          end

        default:
          state <= IDLE;
      endcase

      // Rank each margin as it is written
      if (scored) begin
        if (score_index == 3'd0 || score > top) begin
          top <= score;
          first <= score_index;
          last <= score_index;
        end else if (score == top)
          last <= score_index;
      end

      // Pick the middle of the run, or its first code when the run has a gap
      if (ranking)
        middle <= 3'((4'(first) + 4'(last)) >> 1);
      if (picking)
        best <= margin[middle] == top ? middle : first;
    end
endmodule
