// Lane logic inside the transistor lane

// The bench loads the trained state by hierarchical assignment once the word clock's reset
// synchroniser has let go, on the falling edge of clk250 so that no flip-flop of the logic is
// clocked at the same time. From there the logic runs on its own. Every word is written to
// words.csv in the run folder.
module lane_live_top #(
  parameter logic [2:0]  BOOST = 3'd4,
  parameter logic [47:0] TRIMS = {8{6'd32}},
  parameter logic [19:0] PHASE = 20'd0
) (
  input  logic       clk250,
  input  logic       clk_cfg,
  input  logic       rst_n,
  input  logic [3:0] d0,
  input  logic [3:0] d1,
  input  logic [3:0] e0,
  input  logic [3:0] e1,
  output logic [2:0] boost,
  output logic [5:0] offset,
  output logic [5:0] pid,
  output logic [5:0] pie
);
  logic [15:0] cfg_rdata;

  rx_logic lane (
    .clk250, .clk_cfg, .rst_n, .d0, .d1, .e0, .e1, .boost, .offset, .pid, .pie,
    .cfg_we(1'b0), .cfg_addr(4'd0), .cfg_wdata(16'd0), .cfg_rdata
  );

  function automatic logic [5:0] gray(input logic [5:0] code);
    return code ^ (code >> 1);
  endfunction

  // Load the trained state once after reset
  logic [5:0] pid_start, pie_start;

  assign pid_start = PHASE[19:14];
  assign pie_start = PHASE[19:14] + 6'd16;

  initial begin
    @(posedge lane.word_rst_n);
    @(negedge clk250);
    for (int b = 0; b < 8; b++)
      lane.calibration.table_code[b] = TRIMS[6*b +: 6];
    lane.control.locked_boost = BOOST;
    lane.control.boost = BOOST;
    lane.control.offset = TRIMS[6*BOOST +: 6];
    lane.control.timer = '0;
    lane.control.words = '0;
    lane.control.state = lane.control.MISSION;
    lane.loop.phase = PHASE;
    lane.loop.pid_target = pid_start;
    lane.loop.pie_target = pie_start;
    lane.loop.pid_code = pid_start;
    lane.loop.pie_code = pie_start;
    lane.loop.pid_gray = gray(pid_start);
    lane.loop.pie_gray = gray(pie_start);
    $display("lane_live_top: state loaded at %0.3f ns: mission, boost %0d, offset %0d, pid %0d, pie %0d",
             $realtime, BOOST, TRIMS[6*BOOST +: 6], pid_start, pie_start);
  end

  // Write every word
  integer words_file;

  initial begin
    words_file = $fopen("words.csv", "w");
    $fwrite(words_file, "time_ns,data,edge,pid,pie,boost,offset,state,locked,checker_errors,freq\n");
  end

  always @(negedge clk250)
    if (lane.word_valid) begin
      $fwrite(words_file, "%0.3f,%04h,%04h,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d\n", $realtime,
              lane.data_word, lane.edge_word, lane.pid_code, lane.pie_code, lane.boost,
              lane.offset, lane.state_code, lane.prbs_locked, lane.error_count,
              $signed(lane.freq));
      $fflush(words_file);
    end
endmodule
