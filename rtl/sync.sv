// Synchronisers

// Release an asynchronous reset on this clock
module reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_n_sync
);
  logic stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage <= 1'b0;
      rst_n_sync <= 1'b0;
    end else begin
      stage <= 1'b1;
      rst_n_sync <= stage;
    end
endmodule

// Two flip-flops for a single level
module bit_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic in,
  output logic out
);
  logic stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage <= 1'b0;
      out <= 1'b0;
    end else begin
      stage <= in;
      out <= stage;
    end
endmodule
