// Training sequencer

module sequencer #(
  parameter int BIAS_WORDS = 250,
  parameter int CAL_TIMEOUT = 3750,
  parameter int RETRY_WORDS = 64,
  parameter int WAIT_TIMEOUT = 125000,
  parameter int PHASE_WORDS = 64,
  parameter int ACQ_WORDS = 256,
  parameter int SETTLE_DELTA = 96,
  parameter int ACQ_TIMEOUT = 2500,
  parameter int SEARCH_TIMEOUT = 7500,
  parameter int RETURN_WORDS = 16,
  parameter int LOCK_SETTLE = 32,
  parameter int LOCK_TIMEOUT = 2500,
  parameter int RETRAIN_LIMIT = 3,
  parameter int STABLE_WORDS = 65535,
  parameter logic [2:0] ACQ_BOOST = 3'd4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        word_valid,
  input  logic        retrain,

  // loop and checker
  input  logic [4:0]  transition_count,
  input  logic        quiet,
  input  logic        signal_lost,
  input  logic        freq_over,
  input  logic signed [14:0] freq_mean,
  input  logic        mean_valid,
  input  logic        prbs_locked,
  output logic        vote_enable,
  output logic        fast,
  output logic        hold,
  output logic        clear_freq,
  output logic        load_freq,
  output logic signed [14:0] freq_load,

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
  output logic [3:0]  fail_code,
  output logic [1:0]  retrains,
  output logic        cal_fail,
  output logic        prbs_lost,
  output logic        mission,
  output logic [15:0] train_words
);
  localparam logic [1:0] PASS = 2'd0, RANGE_FAIL = 2'd2;
  localparam logic [3:0] FREQ_LOST = 4'd9, SIGNAL_GONE = 4'd10;

  typedef enum logic [3:0] {
    BIAS = 4'd1, CAL = 4'd2, WAIT_DATA = 4'd3, ACQ = 4'd4,
    SEARCH = 4'd5, LOCK = 4'd6, MISSION = 4'd7, FAIL = 4'd8
  } state_t;

  state_t      state;
  logic [16:0] timer;
  logic [9:0]  words;
  logic [2:0]  cal_boost;
  logic        pending, retrying, recalibrating;
  logic [2:0]  boost_target, locked_boost;
  logic [5:0]  offset_target;
  logic [16:0] timeout;
  logic signed [14:0] freq_start;
  logic signed [15:0] freq_pair, freq_delta;
  logic        mean_seen;
  logic [14:0] freq_middle;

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
    fast = state == ACQ;
    hold = state == SEARCH || (state == ACQ && words < 10'(PHASE_WORDS));
  end

  // Change of the integral path's mean from the window before, and the mean of both
  assign freq_pair = 16'(freq_mean) + 16'(freq_start);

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

  task automatic calibrate(input logic after_loss);
    enter(CAL);
    cal_boost <= '0;
    cal_fail <= 1'b0;
    recalibrating <= after_loss;
  endtask

  // Retrain after a loss unless the bound is reached
  task automatic lose(input logic signal, input logic recalibrate);
    clear_freq <= 1'b1;
    if (retrains == 2'(RETRAIN_LIMIT)) begin
      enter(FAIL);
      fail_code <= signal ? SIGNAL_GONE : FREQ_LOST;
    end else begin
      retrains <= retrains + 2'd1;
      train_words <= '0;
      if (recalibrate)
        calibrate(1'b1);
      else
        enter(WAIT_DATA);
    end
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= BIAS;
      timer <= '0;
      words <= '0;
      cal_boost <= '0;
      pending <= 1'b0;
      retrying <= 1'b0;
      recalibrating <= 1'b0;
      locked_boost <= ACQ_BOOST;
      fail_code <= '0;
      retrains <= '0;
      freq_start <= '0;
      freq_delta <= '0;
      freq_middle <= '0;
      mean_seen <= 1'b0;
      cal_fail <= 1'b0;
      prbs_lost <= 1'b0;
      train_words <= '0;
      clear_freq <= 1'b0;
      load_freq <= 1'b0;
      freq_load <= '0;
      start_cal <= 1'b0;
      start_check <= 1'b0;
      start_search <= 1'b0;
    end else begin
      clear_freq <= 1'b0;
      load_freq <= 1'b0;
      start_cal <= 1'b0;
      start_check <= 1'b0;
      start_search <= 1'b0;
      mean_seen <= mean_valid;

      if (word_valid && state != MISSION && state != FAIL && train_words != 16'hffff)
        train_words <= train_words + 16'd1;
      if (word_valid && timer != '1)
        timer <= timer + 17'd1;

      // A command starts from calibration when that has not finished
      if (retrain) begin
        fail_code <= '0;
        retrains <= '0;
        train_words <= '0;
        clear_freq <= 1'b1;
        if (state == BIAS)
          enter(BIAS);
        else if (state == CAL || (state == FAIL && fail_code == CAL))
          calibrate(1'b0);
        else
          enter(WAIT_DATA);
      end else if (state != BIAS && state != MISSION && state != FAIL && timer >= timeout) begin
        enter(FAIL);
        fail_code <= state;
        if (state == CAL)
          cal_fail <= 1'b1;
      end else if (freq_over && state >= ACQ && state <= MISSION)
        lose(1'b0, 1'b0);
      else if (signal_lost && (state == LOCK || state == MISSION))
        lose(1'b1, 1'b1);
      else if (quiet && (state == ACQ || state == MISSION))
        lose(1'b1, 1'b0);
      else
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
                if (cal_boost == 3'd7) begin
                  enter(WAIT_DATA);
                  recalibrating <= 1'b0;
                end else
                  cal_boost <= cal_boost + 3'd1;
              end else if (recalibrating) begin
                enter(WAIT_DATA);
                recalibrating <= 1'b0;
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

          // Find the phase, then the frequency at the fast gain until its mean stops moving
          ACQ: begin
            if (word_valid && words != 10'(ACQ_WORDS))
              words <= words + 10'd1;
            // Register the change of the mean and decide on it in the next cycle
            if (mean_valid) begin
              freq_start <= freq_mean;
              freq_delta <= 16'(freq_mean) - 16'(freq_start);
              freq_middle <= freq_pair[15:1];
            end
            if (mean_seen && words == 10'(ACQ_WORDS) && freq_delta <= 16'(SETTLE_DELTA) &&
                freq_delta >= -16'(SETTLE_DELTA)) begin
              load_freq <= 1'b1;
              freq_load <= freq_middle;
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

          // Keep tracking, clear the bound once mission has held
          MISSION: begin
            if (!prbs_locked)
              prbs_lost <= 1'b1;
            if (timer == 17'(STABLE_WORDS))
              retrains <= '0;
          end

          // Keep the integral path within its range
          FAIL:
            if (freq_over)
              clear_freq <= 1'b1;

          default: ;
        endcase
    end
endmodule
