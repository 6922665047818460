// Sticky hold flag, set asynchronously by its input and released after two clean clock edges.
`timescale 1ns / 1ps

module tally_hold (
  input  logic clk,
  input  logic rst_n,
  input  logic set,
  output logic hold
);

  logic first;

  // The clock stops with the reference, so the set must not wait for an edge. The reset comes first: the outputs
  // it gates are all held off in reset anyway.
  always_ff @(posedge clk or posedge set or negedge rst_n)
    if (!rst_n)   {hold, first} <= 2'b00;
    else if (set) {hold, first} <= 2'b11;
    else          {hold, first} <= {first, 1'b0};

endmodule
