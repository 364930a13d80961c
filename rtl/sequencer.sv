// Training sequencer

module sequencer #(
  parameter int BIAS_WORDS = 250,
  parameter int CAL_TIMEOUT = 3750,
  parameter int RETRY_WORDS = 64,
  parameter int WAIT_TIMEOUT = 125000,
  parameter int ACQ_WORDS = 512,
  parameter int ACQ_TIMEOUT = 2500,
  parameter int SEARCH_TIMEOUT = 7500,
  parameter int RETURN_WORDS = 16,
  parameter int LOCK_SETTLE = 32,
  parameter int LOCK_TIMEOUT = 2500,
  parameter logic [2:0] ACQ_BOOST = 3'd4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        word_valid,
  input  logic        retrain,

  // loop and checker
  input  logic [4:0]  transition_count,
  input  logic        quiet,
  input  logic        freq_over,
  input  logic        prbs_locked,
  output logic        vote_enable,
  output logic        clear_freq,

  // offset calibration
  input  logic        cal_busy,
  input  logic [5:0]  cal_code,
  input  logic        cal_done,
  input  logic [1:0]  cal_result,
  input  logic [5:0]  trim,
  output logic        start_cal,
  output logic        start_check,

  // boost search
  input  logic        search_busy,
  input  logic [2:0]  search_boost,
  input  logic        search_vote_enable,
  input  logic        search_done,
  input  logic        search_stalled,
  input  logic [2:0]  search_best,
  output logic        start_search,

  // codes and status
  output logic [2:0]  boost,
  output logic [5:0]  offset,
  output logic [3:0]  state_code,
  output logic [3:0]  timeout_code,
  output logic        cal_fail,
  output logic        prbs_lost,
  output logic        mission,
  output logic [15:0] train_words
);
  localparam logic [1:0] PASS = 2'd0, RANGE_FAIL = 2'd2;

  typedef enum logic [3:0] {
    BIAS = 4'd1, CAL = 4'd2, WAIT_DATA = 4'd3, ACQ = 4'd4,
    SEARCH = 4'd5, LOCK = 4'd6, MISSION = 4'd7, FAIL = 4'd8
  } state_t;

  state_t      state;
  logic [16:0] timer;
  logic [9:0]  words;
  logic [2:0]  cal_boost;
  logic        pending, retrying;
  logic [2:0]  boost_target, locked_boost;
  logic [5:0]  offset_target;
  logic [16:0] timeout;

  assign state_code = state;
  assign mission = state == MISSION;

  always_comb
    case (state)
      CAL:       timeout = 17'(CAL_TIMEOUT);
      WAIT_DATA: timeout = 17'(WAIT_TIMEOUT);
      ACQ:       timeout = 17'(ACQ_TIMEOUT);
      SEARCH:    timeout = 17'(SEARCH_TIMEOUT);
      LOCK:      timeout = 17'(LOCK_TIMEOUT);
      default:   timeout = '1;
    endcase

  // Code targets
  always_comb begin
    case (state)
      BIAS, CAL:       boost_target = cal_boost;
      WAIT_DATA, ACQ:  boost_target = ACQ_BOOST;
      SEARCH:          boost_target = search_busy ? search_boost : boost;
      default:         boost_target = locked_boost;
    endcase
    offset_target = cal_busy ? cal_code : trim;
    vote_enable = state == SEARCH ? search_vote_enable : (state == ACQ || state == LOCK || state == MISSION || state == FAIL);
  end

  // Step each code one step a cycle
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      boost <= 3'd0;
      offset <= 6'd32;
    end else begin
      if (boost < boost_target)
        boost <= boost + 3'd1;
      else if (boost > boost_target)
        boost <= boost - 3'd1;
      if (offset < offset_target)
        offset <= offset + 6'd1;
      else if (offset > offset_target)
        offset <= offset - 6'd1;
    end

  task automatic enter(input state_t next);
    state <= next;
    timer <= '0;
    words <= '0;
    pending <= 1'b0;
    retrying <= 1'b0;
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= BIAS;
      timer <= '0;
      words <= '0;
      cal_boost <= '0;
      pending <= 1'b0;
      retrying <= 1'b0;
      locked_boost <= ACQ_BOOST;
      timeout_code <= '0;
      cal_fail <= 1'b0;
      prbs_lost <= 1'b0;
      train_words <= '0;
      clear_freq <= 1'b0;
      start_cal <= 1'b0;
      start_check <= 1'b0;
      start_search <= 1'b0;
    end else begin
      clear_freq <= 1'b0;
      start_cal <= 1'b0;
      start_check <= 1'b0;
      start_search <= 1'b0;

      if (word_valid && state != MISSION && state != FAIL && train_words != 16'hffff)
        train_words <= train_words + 16'd1;
      if (word_valid && timer != '1)
        timer <= timer + 17'd1;

      if (retrain && state > CAL) begin
        enter(WAIT_DATA);
        timeout_code <= '0;
        train_words <= '0;
      end else if (state != BIAS && state != MISSION && state != FAIL && timer >= timeout) begin
        enter(FAIL);
        timeout_code <= state;
        if (state == CAL)
          cal_fail <= 1'b1;
      end else
        case (state)
          BIAS:
            if (word_valid && timer == 17'(BIAS_WORDS - 1))
              enter(CAL);

          // Trim each boost code, retry while the check sees data
          CAL:
            if (retrying) begin
              if (word_valid) begin
                words <= words + 10'd1;
                if (words == 10'(RETRY_WORDS - 1))
                  retrying <= 1'b0;
              end
            end else if (!pending) begin
              if (boost == cal_boost && !cal_busy) begin
                start_cal <= 1'b1;
                pending <= 1'b1;
              end
            end else if (cal_done) begin
              pending <= 1'b0;
              if (cal_result == PASS || cal_result == RANGE_FAIL) begin
                if (cal_result == RANGE_FAIL)
                  cal_fail <= 1'b1;
                if (cal_boost == 3'd7)
                  enter(WAIT_DATA);
                else
                  cal_boost <= cal_boost + 3'd1;
              end else begin
                retrying <= 1'b1;
                words <= '0;
              end
            end

          // Start only when the line is no longer idle about the trim and carries transitions
          WAIT_DATA:
            if (!pending) begin
              if (boost == ACQ_BOOST && !cal_busy) begin
                start_check <= 1'b1;
                pending <= 1'b1;
              end
            end else if (cal_done) begin
              pending <= 1'b0;
              if (cal_result != PASS && !quiet)
                enter(ACQ);
            end

          ACQ:
            if (quiet)
              enter(WAIT_DATA);
            else if (word_valid) begin
              words <= words == 10'(ACQ_WORDS - 1) ? words : words + 10'd1;
              if (freq_over) begin
                clear_freq <= 1'b1;
                words <= '0;
              end else if (words == 10'(ACQ_WORDS - 1)) begin
                enter(SEARCH);
                start_search <= 1'b1;
              end
            end

          // A window without transitions restarts the search once data returns
          SEARCH:
            if (retrying) begin
              if (word_valid) begin
                words <= transition_count == 0 ? '0 : words + 10'd1;
                if (transition_count != 0 && words == 10'(RETURN_WORDS - 1)) begin
                  retrying <= 1'b0;
                  start_search <= 1'b1;
                end
              end
            end else if (search_stalled) begin
              retrying <= 1'b1;
              words <= '0;
            end else if (search_done) begin
              locked_boost <= search_best;
              enter(LOCK);
            end

          LOCK:
            if (word_valid) begin
              words <= words == 10'(LOCK_SETTLE) ? words : words + 10'd1;
              if (words == 10'(LOCK_SETTLE) && prbs_locked) begin
                enter(MISSION);
                prbs_lost <= 1'b0;
              end
            end

          // Keep tracking, retrain only on a loss that the payload cannot cause
          MISSION:
            if (quiet || freq_over) begin
              clear_freq <= 1'b1;
              enter(WAIT_DATA);
              train_words <= '0;
            end else if (!prbs_locked)
              prbs_lost <= 1'b1;

          default: ;
        endcase
    end
endmodule
