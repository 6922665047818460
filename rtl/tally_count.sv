// Edge counter in the CNT_CLK domain with its run request and busy reply crossing to the logic clock.
`timescale 1ns / 1ps

module tally_count #(
  parameter int WIDTH = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             run,
  input  logic             cnt_clk,
  output logic [WIDTH-1:0] count,
  output logic             busy
);

  logic run_cnt;
  logic started;

  // The reset releases asynchronously to CNT_CLK, which is safe because run is low then.
  tally_sync run_sync (.clk(cnt_clk), .rst_n, .d(run), .q(run_cnt));

  always_ff @(posedge cnt_clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      started <= 1'b0;
    end else begin
      started <= run_cnt;
      if (run_cnt) count <= started ? count + 1'b1 : WIDTH'(1);
    end

  tally_sync busy_sync (.clk, .rst_n, .d(run_cnt), .q(busy));

endmodule
