// 2:1 word assembly

module deser2 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  d0, d1, e0, e1,
  output logic        word_valid,
  output logic [15:0] data_word,
  output logic [15:0] edge_word
);
  logic       second;
  logic [7:0] data_first, edge_first;
  logic [7:0] data_now, edge_now;

  // Interleave the slicers, oldest bit first
  always_comb
    for (int k = 0; k < 4; k++) begin
      data_now[2*k]     = d0[k];
      data_now[2*k + 1] = d1[k];
      edge_now[2*k]     = e0[k];
      edge_now[2*k + 1] = e1[k];
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      second <= 1'b0;
      word_valid <= 1'b0;
      data_first <= '0;
      edge_first <= '0;
      data_word <= '0;
      edge_word <= '0;
    end else begin
      second <= !second;
      word_valid <= second;
      if (!second) begin
        data_first <= data_now;
        edge_first <= edge_now;
      end else begin
        data_word <= {data_now, data_first};
        edge_word <= {edge_now, edge_first};
      end
    end
endmodule
