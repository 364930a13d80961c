// Bang-bang CDR

module cdr #(
  parameter int FRACTION = 14,
  parameter int KP = 1 << 13,
  parameter int KI = 16,
  parameter int KI_FAST = 64,
  parameter int FREQ_MAX = 8191,
  parameter int FREQ_LIMIT = 2517,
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
  logic        last_data, last_edge;
  logic [16:0] stream;
  logic [15:0] transition, early, late, stray;
  logic [4:0]  early_sum, late_sum, transition_sum, stray_sum, stray_count;
  logic [6:0]  quiet_words;
  logic [5:0]  loss_words;
  logic [10:0] stray_total;
  logic [5:0]  pid_target, pie_target;

  // Alexander votes across the word and into the previous one
  assign stream = {data_word, last_data};

  always_comb begin
    early_sum = '0;
    late_sum = '0;
    transition_sum = '0;
    for (int i = 0; i < 16; i++) begin
      transition[i] = stream[i] ^ stream[i+1];
      early[i] = transition[i] & ((i == 0 ? last_edge : edge_word[i-1]) == stream[i]);
      late[i] = transition[i] & ((i == 0 ? last_edge : edge_word[i-1]) == stream[i+1]);
      early_sum = early_sum + 5'(early[i]);
      late_sum = late_sum + 5'(late[i]);
      transition_sum = transition_sum + 5'(transition[i]);
    end
  end

  // Edge samples inside a run that disagree with it
  always_comb begin
    stray_sum = '0;
    for (int i = 0; i < 16; i++) begin
      stray[i] = !transition[i] && ((i == 0 ? last_edge : edge_word[i-1]) != stream[i]);
      stray_sum = stray_sum + 5'(stray[i]);
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_data <= 1'b0;
      last_edge <= 1'b0;
      count_valid <= 1'b0;
      early_count <= '0;
      late_count <= '0;
      transition_count <= '0;
      stray_count <= '0;
    end else begin
      count_valid <= word_valid;
      if (word_valid) begin
        last_data <= data_word[15];
        last_edge <= edge_word[15];
        early_count <= early_sum;
        late_count <= late_sum;
        transition_count <= transition_sum;
        stray_count <= stray_sum;
      end
    end

  // Proportional and integral paths
  logic signed [15:0] freq_next, gain;
  logic signed [FRACTION+6:0] step;

  always_comb begin
    freq_next = 16'(freq);
    step = (FRACTION+7)'(freq);
    gain = hold ? 16'sd0 : fast ? 16'(KI_FAST) : 16'(KI);
    if (vote_enable && early_count > late_count) begin
      freq_next = freq_next + gain;
      step = step + (FRACTION+7)'(KP);
    end else if (vote_enable && late_count > early_count) begin
      freq_next = freq_next - gain;
      step = step - (FRACTION+7)'(KP);
    end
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
      if (count_valid)
        phase <= phase + step[FRACTION+5:0];
      if (clear_freq)
        freq <= '0;
      else if (load_freq)
        freq <= freq_load;
      else if (count_valid)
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

  assign pid_target = phase[FRACTION+5:FRACTION];
  assign pie_target = pid_target + 6'd16 + 6'(scan);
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
