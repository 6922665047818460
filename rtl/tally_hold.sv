// Sticky hold flag, set asynchronously by its input and released after two clean clock edges.
`timescale 1ns / 1ps

module tally_hold (
  input  logic clk,
  input  logic rst_n,
  input  logic set,
  output logic hold
);

  logic raw, first;

  // The clock stops with the reference, so the set must not wait for an edge. The reset clears the flops on an
  // edge and gates the flag at once, because a flop with both an asynchronous set and clear has no usable cell in
  // the kit's library (failure note 190).
  always_ff @(posedge clk or posedge set)
    if (set)         {raw, first} <= 2'b11;
    else if (!rst_n) {raw, first} <= 2'b00;
    else             {raw, first} <= {first, 1'b0};

  assign hold = raw & rst_n;

endmodule
