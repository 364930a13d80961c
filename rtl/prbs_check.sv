// PRBS7 and PRBS31 checker

module prbs_check #(
  parameter int LOCK_WORDS = 8,
  parameter int LOSS_WORDS = 4,
  parameter int SEARCH_WORDS = 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        word_valid,
  input  logic [15:0] data_word,
  input  logic        count_enable,
  input  logic        clear_count,
  output logic        locked,
  output logic        prbs31,
  output logic [15:0] error_count
);
  logic [30:0] history;
  logic [46:0] stream;
  logic [15:0] predicted, error;
  logic [4:0]  error_sum, error_word;
  logic        error_valid;
  logic        clean;
  logic [3:0]  clean_words;
  logic [2:0]  bad_words;
  logic [4:0]  search_words;
  logic [16:0] error_total;

  // Predict each bit, oldest first. Unlocked, the taps are the received bits, so the checker
  // finds the sequence by itself. Locked, history holds predicted bits only, so an error is
  // counted once and not again at each tap. PRBS7 then uses x^28 + x^24 + 1, the fourth
  // power of its polynomial, whose taps all lie in history.
  assign stream = {data_word, history};

  always_comb
    for (int i = 0; i < 16; i++) begin
      if (locked)
        predicted[i] = prbs31 ? history[i] ^ history[i+3] : history[i+3] ^ history[i+7];
      else
        predicted[i] = prbs31 ? stream[i] ^ stream[i+3] : stream[24+i] ^ stream[25+i];
      error[i] = data_word[i] ^ predicted[i];
    end

  function automatic logic [4:0] ones(input logic [15:0] bits);
    logic [2:0] quarter0, quarter1, quarter2, quarter3;
    quarter0 = 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
    quarter1 = 3'(bits[4]) + 3'(bits[5]) + 3'(bits[6]) + 3'(bits[7]);
    quarter2 = 3'(bits[8]) + 3'(bits[9]) + 3'(bits[10]) + 3'(bits[11]);
    quarter3 = 3'(bits[12]) + 3'(bits[13]) + 3'(bits[14]) + 3'(bits[15]);
    return (5'(quarter0) + 5'(quarter1)) + (5'(quarter2) + 5'(quarter3));
  endfunction

  assign error_sum = ones(error);

  // Add a word's errors to the count in the cycle after the word
  assign error_total = 17'(error_count) + 17'(error_word);

  // A window of zeros matches either polynomial, so it never counts as clean
  assign clean = error == '0 && stream[46:16] != '0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      locked <= 1'b0;
      prbs31 <= 1'b0;
      clean_words <= '0;
      bad_words <= '0;
      search_words <= '0;
      error_count <= '0;
      error_word <= '0;
      error_valid <= 1'b0;
    end else begin
      error_valid <= 1'b0;
      if (clear_count)
        error_count <= '0;
      else if (error_valid)
        error_count <= error_total[16] ? 16'hffff : error_total[15:0];

      if (word_valid) begin
        history <= locked ? {predicted, history[30:16]} : stream[46:16];

        if (!locked) begin
          clean_words <= clean ? clean_words + 4'd1 : '0;
          search_words <= search_words + 5'd1;
          if (clean && clean_words == LOCK_WORDS - 1) begin
            locked <= 1'b1;
            bad_words <= '0;
          end else if (search_words == SEARCH_WORDS - 1) begin
            prbs31 <= !prbs31;
            search_words <= '0;
            clean_words <= '0;
          end
        end else begin
          bad_words <= clean ? '0 : bad_words + 3'd1;
          if (!clean && bad_words == LOSS_WORDS - 1) begin
            locked <= 1'b0;
            prbs31 <= !prbs31;
            clean_words <= '0;
            search_words <= '0;
          end
          if (count_enable && !clear_count) begin
            error_word <= error_sum;
            error_valid <= 1'b1;
          end
        end
      end
    end
endmodule
