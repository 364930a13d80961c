// Receiver lane logic

module rx_logic #(
  parameter int WATCHDOG_CYCLES = 6000,
  parameter int ABSENT_CYCLES = 16
) (
  input  logic        clk250,
  input  logic        clk_cfg,
  input  logic        rst_n,
  input  logic [3:0]  d0, d1, e0, e1,
  output logic [2:0]  boost,
  output logic [5:0]  offset,
  output logic [5:0]  pid,
  output logic [5:0]  pie,
  input  logic        cfg_we,
  input  logic [3:0]  cfg_addr,
  input  logic [15:0] cfg_wdata,
  output logic [15:0] cfg_rdata
);
  localparam int SNAPSHOT_BITS = 131;

  logic word_rst_n, cfg_rst_n;

  reset_sync word_reset (.clk(clk250), .rst_n, .rst_n_sync(word_rst_n));
  reset_sync cfg_reset (.clk(clk_cfg), .rst_n, .rst_n_sync(cfg_rst_n));

  // Word path
  logic        word_valid;
  logic [15:0] data_word, edge_word;

  deser2 deser (
    .clk(clk250), .rst_n(word_rst_n), .d0, .d1, .e0, .e1,
    .word_valid, .data_word, .edge_word
  );

  logic              vote_enable, fast, hold, clear_freq, load_freq, mean_valid;
  logic              pie_settled, count_valid, quiet, signal_lost, freq_over;
  logic signed [4:0] scan;
  logic [5:0]        pid_code, pie_code;
  logic [19:0]       phase;
  logic signed [14:0] freq, freq_mean, freq_load;
  logic [4:0]        early_count, late_count, transition_count;

  cdr loop (
    .clk(clk250), .rst_n(word_rst_n), .word_valid, .data_word, .edge_word,
    .vote_enable, .fast, .hold, .clear_freq, .load_freq, .freq_load, .scan, .pid_gray(pid),
    .pie_gray(pie), .pid_code, .pie_code, .pie_settled, .phase, .freq, .freq_mean, .mean_valid,
    .count_valid, .early_count, .late_count, .transition_count, .quiet, .signal_lost, .freq_over
  );

  logic        prbs_locked, prbs31, clear_errors;
  logic [15:0] error_count;
  logic        mission;

  prbs_check pattern_check (
    .clk(clk250), .rst_n(word_rst_n), .word_valid, .data_word, .count_enable(mission),
    .clear_count(clear_errors), .locked(prbs_locked), .prbs31, .error_count
  );

  logic        cal_busy, cal_done, start_cal, start_check;
  logic [5:0]  cal_code, trim;
  logic [1:0]  cal_result;
  logic [47:0] trims;

  offset_cal calibration (
    .clk(clk250), .rst_n(word_rst_n), .word_valid, .data_word, .boost, .offset_now(offset),
    .start_cal, .start_check, .busy(cal_busy), .code(cal_code), .done(cal_done),
    .result(cal_result), .trim, .trims
  );

  logic        search_busy, search_vote_enable, search_done, search_stalled, start_search;
  logic [2:0]  search_boost, search_best;
  logic [47:0] margins;

  boost_search search (
    .clk(clk250), .rst_n(word_rst_n), .start(start_search), .count_valid, .early_count,
    .late_count, .transition_count, .pie_settled, .busy(search_busy),
    .boost_target(search_boost), .scan, .vote_enable(search_vote_enable),
    .done(search_done), .stalled(search_stalled), .best(search_best), .margins
  );

  logic        retrain;
  logic [3:0]  state_code, fail_code;
  logic [1:0]  retrains;
  logic        cal_fail, prbs_lost;
  logic [15:0] train_words;

  sequencer control (
    .clk(clk250), .rst_n(word_rst_n), .word_valid(count_valid), .retrain,
    .transition_count, .quiet, .signal_lost, .freq_over, .freq_mean, .mean_valid, .prbs_locked,
    .vote_enable, .fast, .hold, .clear_freq, .load_freq, .freq_load,
    .cal_busy, .cal_code, .cal_done, .cal_result, .trim, .start_cal, .start_check,
    .search_busy, .search_boost, .search_vote_enable, .search_done, .search_stalled,
    .search_best, .start_search, .boost, .offset, .state_code, .fail_code, .retrains, .cal_fail,
    .prbs_lost, .mission, .train_words
  );

  // Retrain and error clear commands, toggles into the word clock
  logic retrain_toggle, retrain_synced, retrain_seen;
  logic clear_toggle, clear_synced, clear_seen;

  bit_sync retrain_sync (.clk(clk250), .rst_n(word_rst_n), .in(retrain_toggle), .out(retrain_synced));
  bit_sync clear_sync (.clk(clk250), .rst_n(word_rst_n), .in(clear_toggle), .out(clear_synced));

  always_ff @(posedge clk250 or negedge word_rst_n)
    if (!word_rst_n) begin
      retrain_seen <= 1'b0;
      clear_seen <= 1'b0;
    end else begin
      retrain_seen <= retrain_synced;
      clear_seen <= clear_synced;
    end

  assign retrain = retrain_synced != retrain_seen;
  assign clear_errors = clear_synced != clear_seen;

  // Status snapshot, a toggle handshake from the word clock
  logic [SNAPSHOT_BITS-1:0] snapshot, status;
  logic request, request_synced, acknowledge, acknowledge_synced;

  bit_sync request_sync (.clk(clk250), .rst_n(word_rst_n), .in(request), .out(request_synced));
  bit_sync acknowledge_sync (.clk(clk_cfg), .rst_n(cfg_rst_n), .in(acknowledge), .out(acknowledge_synced));

  always_ff @(posedge clk250 or negedge word_rst_n)
    if (!word_rst_n) begin
      acknowledge <= 1'b0;
      snapshot <= '0;
    end else if (request_synced != acknowledge) begin
      acknowledge <= request_synced;
      snapshot <= {state_code, fail_code, prbs_locked, prbs31, prbs_lost, cal_fail, mission,
                   boost, offset, pid_code, pie_code, error_count, trims, freq, train_words,
                   retrains};
    end

  // Clock presence, a slow toggle from the word clock
  logic [3:0] word_divider;
  logic       presence_synced, presence_seen, present, watchdog;
  logic [4:0] absent_cycles;
  logic [12:0] watchdog_cycles;

  always_ff @(posedge clk250 or negedge word_rst_n)
    if (!word_rst_n)
      word_divider <= '0;
    else
      word_divider <= word_divider + 4'd1;

  bit_sync presence_sync (.clk(clk_cfg), .rst_n(cfg_rst_n), .in(word_divider[3]), .out(presence_synced));

  // Register block and watchdog
  logic [3:0]  shadow_state, shadow_fail;
  logic        shadow_locked, shadow_prbs31, shadow_lost, shadow_cal_fail, shadow_mission;
  logic [2:0]  shadow_boost;
  logic [5:0]  shadow_offset, shadow_pid, shadow_pie;
  logic [15:0] shadow_errors, shadow_train;
  logic [47:0] shadow_trims;
  logic [14:0] shadow_freq;
  logic [1:0]  shadow_retrains;

  assign {shadow_state, shadow_fail, shadow_locked, shadow_prbs31, shadow_lost, shadow_cal_fail,
          shadow_mission, shadow_boost, shadow_offset, shadow_pid, shadow_pie, shadow_errors,
          shadow_trims, shadow_freq, shadow_train, shadow_retrains} = status;

  always_ff @(posedge clk_cfg or negedge cfg_rst_n)
    if (!cfg_rst_n) begin
      request <= 1'b0;
      status <= '0;
      retrain_toggle <= 1'b0;
      clear_toggle <= 1'b0;
      presence_seen <= 1'b0;
      absent_cycles <= 5'(ABSENT_CYCLES);
      watchdog_cycles <= '0;
      watchdog <= 1'b0;
    end else begin
      if (acknowledge_synced == request) begin
        status <= snapshot;
        request <= !request;
      end

      if (cfg_we && cfg_addr == 4'd0 && cfg_wdata[0])
        retrain_toggle <= !retrain_toggle;
      if (cfg_we && cfg_addr == 4'd0 && cfg_wdata[1])
        clear_toggle <= !clear_toggle;

      presence_seen <= presence_synced;
      if (presence_synced != presence_seen)
        absent_cycles <= '0;
      else if (absent_cycles != 5'(ABSENT_CYCLES))
        absent_cycles <= absent_cycles + 5'd1;

      // Fire when training has not reached mission in time, clock or not
      if (cfg_we && cfg_addr == 4'd0 && cfg_wdata[0]) begin
        watchdog_cycles <= '0;
        watchdog <= 1'b0;
      end else begin
        if (shadow_mission)
          watchdog_cycles <= '0;
        else if (watchdog_cycles != 13'(WATCHDOG_CYCLES))
          watchdog_cycles <= watchdog_cycles + 13'd1;
        if (watchdog_cycles == 13'(WATCHDOG_CYCLES))
          watchdog <= 1'b1;
      end
    end

  assign present = absent_cycles != 5'(ABSENT_CYCLES);

  // Read map
  logic [15:0] registers [16];

  assign registers[0] = '0;
  assign registers[1] = {1'b0, shadow_mission, watchdog, present, shadow_cal_fail, shadow_lost,
                         shadow_prbs31, shadow_locked, shadow_fail, shadow_state};
  assign registers[2] = {2'b0, shadow_offset, 5'b0, shadow_boost};
  assign registers[3] = {2'b0, shadow_pie, 2'b0, shadow_pid};
  assign registers[4] = shadow_errors;
  assign registers[5] = {2'b0, shadow_trims[11:6], 2'b0, shadow_trims[5:0]};
  assign registers[6] = {2'b0, shadow_trims[23:18], 2'b0, shadow_trims[17:12]};
  assign registers[7] = {2'b0, shadow_trims[35:30], 2'b0, shadow_trims[29:24]};
  assign registers[8] = {2'b0, shadow_trims[47:42], 2'b0, shadow_trims[41:36]};
  assign registers[9] = {shadow_freq[14], shadow_freq};
  assign registers[10] = shadow_train;
  assign registers[11] = {14'b0, shadow_retrains};
  assign registers[12] = '0;
  assign registers[13] = '0;
  assign registers[14] = '0;
  assign registers[15] = '0;
  assign cfg_rdata = registers[cfg_addr];
endmodule
