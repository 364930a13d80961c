// Bang-bang CDR

module cdr #(
  parameter int FRACTION = 14,
  parameter int KP = 1 << 13,
  parameter int KI = 16,
  parameter int KI_FAST = 128,
  parameter int FREQ_MAX = 8191,
  parameter int FREQ_LIMIT = 3775,
  parameter int QUIET_WORDS = 64,
  parameter int LOSS_WORDS = 64,
  parameter int STRAY_LIMIT = 64,
  parameter int MEAN_SHIFT = 7
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              word_valid,
  input  logic [15:0]       data_word,
  input  logic [15:0]       edge_word,
  input  logic              vote_enable,
  input  logic              fast,
  input  logic              hold,
  input  logic              clear_freq,
  input  logic              load_freq,
  input  logic signed [14:0] freq_load,
  input  logic signed [4:0] scan,
  output logic [5:0]        pid_gray,
  output logic [5:0]        pie_gray,
  output logic [5:0]        pid_code,
  output logic [5:0]        pie_code,
  output logic              pie_settled,
  output logic [FRACTION+5:0] phase,
  output logic signed [14:0]  freq,
  output logic signed [14:0]  freq_mean,
  output logic              mean_valid,
  output logic              count_valid,
  output logic [4:0]        early_count,
  output logic [4:0]        late_count,
  output logic [4:0]        transition_count,
  output logic              quiet,
  output logic              signal_lost,
  output logic              freq_over
);
  logic        last_data, last_edge, bits_valid, vote_valid;
  logic [16:0] stream;
  logic [15:0] transition, early, late, stray;
  logic [15:0] transition_bits, early_bits, late_bits, stray_bits;
  logic [4:0]  stray_count;
  logic [6:0]  quiet_words;
  logic [5:0]  loss_words;
  logic [10:0] stray_total;
  logic [5:0]  pid_target, pie_target;

  // Alexander votes across the word and into the previous one
  assign stream = {data_word, last_data};

  always_comb
    for (int i = 0; i < 16; i++) begin
      transition[i] = stream[i] ^ stream[i+1];
      early[i] = transition[i] & ((i == 0 ? last_edge : edge_word[i-1]) == stream[i]);
      late[i] = transition[i] & ((i == 0 ? last_edge : edge_word[i-1]) == stream[i+1]);
      // Edge samples inside a run that disagree with it
      stray[i] = !transition[i] && ((i == 0 ? last_edge : edge_word[i-1]) != stream[i]);
    end

  function automatic logic [4:0] ones(input logic [15:0] bits);
    logic [2:0] quarter0, quarter1, quarter2, quarter3;
    quarter0 = 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
    quarter1 = 3'(bits[4]) + 3'(bits[5]) + 3'(bits[6]) + 3'(bits[7]);
    quarter2 = 3'(bits[8]) + 3'(bits[9]) + 3'(bits[10]) + 3'(bits[11]);
    quarter3 = 3'(bits[12]) + 3'(bits[13]) + 3'(bits[14]) + 3'(bits[15]);
    return (5'(quarter0) + 5'(quarter1)) + (5'(quarter2) + 5'(quarter3));
  endfunction

  // Vote bits in the cycle after the word, their counts in the next
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_data <= 1'b0;
      last_edge <= 1'b0;
      bits_valid <= 1'b0;
      count_valid <= 1'b0;
      transition_bits <= '0;
      early_bits <= '0;
      late_bits <= '0;
      stray_bits <= '0;
      early_count <= '0;
      late_count <= '0;
      transition_count <= '0;
      stray_count <= '0;
    end else begin
      bits_valid <= word_valid;
      count_valid <= bits_valid;
      if (word_valid) begin
        last_data <= data_word[15];
        last_edge <= edge_word[15];
        transition_bits <= transition;
        early_bits <= early;
        late_bits <= late;
        stray_bits <= stray;
      end
      if (bits_valid) begin
        early_count <= ones(early_bits);
        late_count <= ones(late_bits);
        transition_count <= ones(transition_bits);
        stray_count <= ones(stray_bits);
      end
    end

  // Proportional and integral paths
  // The vote and the phase drift are registered in the cycle after the counts, and the filter
  // loads in the next, which words every second cycle leave free.
  logic                     vote_early, vote_late;
  logic [FRACTION+5:0]      drift, drift_edge;
  logic signed [15:0]       freq_next, gain;
  logic [FRACTION+5:0]      push, phase_next, edge_next;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      vote_valid <= 1'b0;
      vote_early <= 1'b0;
      vote_late <= 1'b0;
      drift <= '0;
      drift_edge <= '0;
    end else begin
      vote_valid <= count_valid;
      if (count_valid) begin
        vote_early <= early_count > late_count;
        vote_late <= late_count > early_count;
        drift <= phase + (FRACTION+6)'(freq);
        drift_edge <= phase + (FRACTION+6)'(freq) + {6'd16 + 6'(scan), FRACTION'(0)};
      end
    end

  always_comb begin
    freq_next = 16'(freq);
    push = '0;
    gain = hold ? 16'sd0 : fast ? 16'(KI_FAST) : 16'(KI);
    if (vote_enable && vote_early) begin
      freq_next = freq_next + gain;
      push = (FRACTION+6)'(KP);
    end else if (vote_enable && vote_late) begin
      freq_next = freq_next - gain;
      push = -(FRACTION+6)'(KP);
    end
    phase_next = drift + push;
    edge_next = drift_edge + push;
    if (freq_next > FREQ_MAX)
      freq_next = 16'(FREQ_MAX);
    else if (freq_next < -FREQ_MAX)
      freq_next = -16'(FREQ_MAX);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= '0;
      freq <= '0;
    end else begin
      if (vote_valid)
        phase <= phase_next;
      if (clear_freq)
        freq <= '0;
      else if (load_freq)
        freq <= freq_load;
      else if (vote_valid)
        freq <= freq_next[14:0];
    end

  // Mean of the integral path over windows of 128 words at the fast gain
  logic [MEAN_SHIFT-1:0]        mean_words;
  logic signed [MEAN_SHIFT+14:0] freq_sum, freq_total;

  assign freq_total = freq_sum + (MEAN_SHIFT+15)'(freq);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mean_words <= '0;
      freq_sum <= '0;
      freq_mean <= '0;
      mean_valid <= 1'b0;
    end else begin
      mean_valid <= 1'b0;
      if (!fast) begin
        mean_words <= '0;
        freq_sum <= '0;
      end else if (count_valid) begin
        mean_words <= mean_words + 1'b1;
        freq_sum <= freq_total;
        if (mean_words == '1) begin
          freq_sum <= '0;
          freq_mean <= freq_total[MEAN_SHIFT+14:MEAN_SHIFT];
          mean_valid <= 1'b1;
        end
      end
    end

  assign freq_over = (freq > FREQ_LIMIT) || (freq < -FREQ_LIMIT);

  // Payload-independent loss
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      quiet_words <= '0;
    else if (count_valid)
      quiet_words <= transition_count != 0 ? '0 : (quiet_words == QUIET_WORDS ? quiet_words : quiet_words + 7'd1);

  assign quiet = quiet_words == QUIET_WORDS;

  // Noise on an idle line toggles the slicers but leaves strays in every run, so a window
  // of strays is a loss that noise cannot hide. The window restarts while votes are masked.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      loss_words <= '0;
      stray_total <= '0;
      signal_lost <= 1'b0;
    end else if (!vote_enable) begin
      loss_words <= '0;
      stray_total <= '0;
      signal_lost <= 1'b0;
    end else if (count_valid) begin
      loss_words <= loss_words + 6'd1;
      stray_total <= stray_total + 11'(stray_count);
      if (loss_words == 6'(LOSS_WORDS - 1)) begin
        signal_lost <= stray_total + 11'(stray_count) > 11'(STRAY_LIMIT);
        loss_words <= '0;
        stray_total <= '0;
      end
    end

  // Walk the interpolator codes one step a cycle
  function automatic logic [5:0] toward(input logic [5:0] code, input logic [5:0] target);
    logic [5:0] distance;
    distance = target - code;
    if (distance == 0)
      return code;
    else if (distance[5] && distance != 6'd32)
      return code - 6'd1;
    else
      return code + 6'd1;
  endfunction

  function automatic logic [5:0] gray(input logic [5:0] code);
    return code ^ (code >> 1);
  endfunction

  // Register the targets with the phase, so that each walk starts from flip-flops without a
  // cycle of loop delay. The edge target's offset rides in its own drift register to keep
  // the adder after the vote to one, and between phase steps the target follows the scan.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pid_target <= 6'd0;
      pie_target <= 6'd16;
    end else if (vote_valid) begin
      pid_target <= phase_next[FRACTION+5:FRACTION];
      pie_target <= edge_next[FRACTION+5:FRACTION];
    end else
      pie_target <= pid_target + 6'd16 + 6'(scan);

  assign pie_settled = pie_code == pie_target;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pid_code <= 6'd0;
      pie_code <= 6'd16;
      pid_gray <= gray(6'd0);
      pie_gray <= gray(6'd16);
    end else begin
      pid_code <= toward(pid_code, pid_target);
      pie_code <= toward(pie_code, pie_target);
      pid_gray <= gray(toward(pid_code, pid_target));
      pie_gray <= gray(toward(pie_code, pie_target));
    end
endmodule
