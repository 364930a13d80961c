// Offset calibration and trim table

module offset_cal #(
  parameter int SETTLE_WORDS = 2,
  parameter int WINDOW_WORDS = 4,
  parameter int CHECK_STEP = 8,
  parameter bit DEFAULT_RISING = 1'b1
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        word_valid,
  input  logic [15:0] data_word,
  input  logic [2:0]  boost,
  input  logic [5:0]  offset_now,
  input  logic        start_cal,
  input  logic        start_check,
  output logic        busy,
  output logic [5:0]  code,
  output logic        done,
  output logic [1:0]  result,
  output logic [5:0]  trim,
  output logic [47:0] trims
);
  localparam logic [1:0] PASS = 2'd0, CHECK_FAIL = 2'd1, RANGE_FAIL = 2'd2;
  localparam int ONES_HIGH = 7 * WINDOW_WORDS;
  localparam int ONES_LOW = WINDOW_WORDS;

  typedef enum logic [2:0] {IDLE, SIGN_LOW, SIGN_HIGH, SAR, CHECK_LOW, CHECK_HIGH} step_t;
  typedef enum logic [1:0] {MOVE, SETTLE, COUNT, DECIDE} phase_t;

  step_t      step;
  phase_t     phase;
  logic [3:0] words;
  logic [6:0] ones_even, ones_odd, ones_even_word, ones_odd_word;
  logic [7:0] even_bits, odd_bits;
  logic       word_counted;
  logic [7:0] ones_first;
  logic [2:0] bit_index;
  logic [5:0] result_code;
  logic       rising, rising_known;
  logic       low_ones, low_zeros;
  logic [5:0] table_code [8];
  logic       measured;
  logic       calibrating;
  logic [7:0] ones_total;
  logic       all_ones, all_zeros, higher;
  logic       second;
  logic [5:0] first_code, kept, middle;
  logic       pass, range_end;
  logic [2:0] cal_at;      // boost code at the start of a calibration

  assign trim = table_code[boost];
  assign busy = step != IDLE;

  always_comb
    for (int b = 0; b < 8; b++)
      trims[6*b +: 6] = table_code[b];

  // Count d0 and d1 ones apart, in the cycle after the word
  function automatic logic [3:0] ones(input logic [7:0] bits);
    logic [2:0] half0, half1;
    half0 = 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
    half1 = 3'(bits[4]) + 3'(bits[5]) + 3'(bits[6]) + 3'(bits[7]);
    return 4'(half0) + 4'(half1);
  endfunction

  always_comb
    for (int i = 0; i < 8; i++) begin
      even_bits[i] = data_word[2*i];
      odd_bits[i] = data_word[2*i + 1];
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word_counted <= 1'b0;
      ones_even_word <= '0;
      ones_odd_word <= '0;
    end else begin
      word_counted <= word_valid;
      if (word_valid) begin
        ones_even_word <= 7'(ones(even_bits));
        ones_odd_word <= 7'(ones(odd_bits));
      end
    end

  // Decide a cycle after the last word of the window, on the registered totals
  assign measured = phase == DECIDE;
  assign ones_total = 8'(ones_even) + 8'(ones_odd);
  assign all_ones = ones_even >= ONES_HIGH && ones_odd >= ONES_HIGH;
  assign all_zeros = ones_even <= ONES_LOW && ones_odd <= ONES_LOW;
  // Each search decides on one data slicer, d0 (even bits) and then d1 (odd bits)
  assign higher = second ? ones_odd > 7'(4 * WINDOW_WORDS) : ones_even > 7'(4 * WINDOW_WORDS);
  assign kept = (higher != rising) ? code : (code & ~(6'd1 << bit_index));
  assign middle = 6'((7'(first_code) + 7'(kept) + 7'd1) >> 1);

  // Ones at the low side and zeros at the high side, or the reverse for a falling DAC
  assign pass = rising ? (low_zeros && all_ones) : (low_ones && all_zeros);
  assign range_end = (result_code == 6'd0 || result_code == 6'd63) &&
                     ((low_ones && all_ones) || (low_zeros && all_zeros));

  function automatic logic [5:0] below(input logic [5:0] value);
    return value < CHECK_STEP ? 6'd0 : value - 6'(CHECK_STEP);
  endfunction

  function automatic logic [5:0] above(input logic [5:0] value);
    return value > 63 - CHECK_STEP ? 6'd63 : value + 6'(CHECK_STEP);
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step <= IDLE;
      phase <= MOVE;
      words <= '0;
      ones_even <= '0;
      ones_odd <= '0;
      ones_first <= '0;
      bit_index <= '0;
      code <= 6'd32;
      result_code <= 6'd32;
      second <= 1'b0;
      first_code <= 6'd32;
      rising <= DEFAULT_RISING;
      rising_known <= 1'b0;
      low_ones <= 1'b0;
      low_zeros <= 1'b0;
      done <= 1'b0;
      result <= PASS;
      calibrating <= 1'b0;
      cal_at <= '0;
      for (int b = 0; b < 8; b++)
        table_code[b] <= 6'd32;
    end else begin
      done <= 1'b0;

      // Measure at one code
      if (step != IDLE)
        case (phase)
          MOVE:
            if (offset_now == code) begin
              phase <= SETTLE;
              words <= '0;
            end
          SETTLE:
            if (word_counted) begin
              words <= words + 4'd1;
              if (words == SETTLE_WORDS - 1) begin
                phase <= COUNT;
                words <= '0;
                ones_even <= '0;
                ones_odd <= '0;
              end
            end
          COUNT:
            if (word_counted) begin
              words <= words + 4'd1;
              ones_even <= ones_even + ones_even_word;
              ones_odd <= ones_odd + ones_odd_word;
              if (words == WINDOW_WORDS - 1)
                phase <= DECIDE;
            end
          DECIDE:
            ;
          default:
            phase <= MOVE;
        endcase

      // Sign, successive approximation, then the check about the trim
      if (step == IDLE && start_cal) begin
        phase <= MOVE;
        calibrating <= 1'b1;
        cal_at <= boost;
        second <= 1'b0;
        if (rising_known) begin
          step <= SAR;
          bit_index <= 3'd5;
          result_code <= 6'd0;
          code <= 6'd32;
        end else begin
          step <= SIGN_LOW;
          code <= 6'd0;
        end
      end else if (step == IDLE && start_check) begin
        phase <= MOVE;
        calibrating <= 1'b0;
        step <= CHECK_LOW;
        result_code <= trim;
        code <= below(trim);
      end else if (calibrating && step != IDLE && boost != cal_at) begin
        // A retrain walked the boost away: the trials no longer belong to one code, so the
        // calibration is dropped with nothing written, and the sequencer starts it again
        step <= IDLE;
        calibrating <= 1'b0;
      end else if (measured) begin
        phase <= MOVE;
        case (step)
          SIGN_LOW: begin
            ones_first <= ones_total;
            step <= SIGN_HIGH;
            code <= 6'd63;
          end
          SIGN_HIGH: begin
            if (ones_total > ones_first + 8'(2 * WINDOW_WORDS)) begin
              rising <= 1'b1;
              rising_known <= 1'b1;
            end else if (ones_first > ones_total + 8'(2 * WINDOW_WORDS)) begin
              rising <= 1'b0;
              rising_known <= 1'b1;
            end
            step <= SAR;
            bit_index <= 3'd5;
            result_code <= 6'd0;
            code <= 6'd32;
          end
          // A search per data slicer, then the trim halfway between their codes
          SAR: begin
            if (bit_index != 0) begin
              result_code <= kept;
              code <= kept | (6'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
            end else if (!second) begin
              first_code <= kept;
              second <= 1'b1;
              bit_index <= 3'd5;
              result_code <= 6'd0;
              code <= 6'd32;
            end else begin
              result_code <= middle;
              step <= CHECK_LOW;
              code <= below(middle);
            end
          end
          CHECK_LOW: begin
            low_ones <= all_ones;
            low_zeros <= all_zeros;
            step <= CHECK_HIGH;
            code <= above(result_code);
          end
          CHECK_HIGH: begin
            step <= IDLE;
            done <= 1'b1;
            if (pass) begin
              result <= PASS;
            end else if (range_end) begin
              result <= RANGE_FAIL;
            end else begin
              result <= CHECK_FAIL;
            end
          end
          default:
            step <= IDLE;
        endcase
      end

      // Keep a trim that passed, or an end code that ran out of range
      // The write waits for the boost to be the calibrated code, because a retrain can move
      // the boost on the decision cycle itself, before the drop above has taken effect.
      if (measured && step == CHECK_HIGH && calibrating && boost == cal_at && (pass || range_end))
        table_code[cal_at] <= result_code;
    end
endmodule
