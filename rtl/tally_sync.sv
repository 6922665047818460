// Two-flop synchroniser of an asynchronous input onto the logic clock.
`timescale 1ns / 1ps

module tally_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {q, meta} <= 2'b00;
    else        {q, meta} <= {meta, d};

endmodule
