// Reset synchroniser: asynchronous assertion, release on the second clock edge.
`timescale 1ns / 1ps

module tally_reset (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic first;

`ifndef SYNTHESIS
  // A simulator starts these flops at 0 or X, where silicon holds every flop reset while RST_N is low. They start
  // released, so the first fall of RST_N reaches every flop before any clock edge, in Verilator as in Icarus.
  initial {rst_sync_n, first} = 2'b11;
`endif

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, first} <= 2'b00;
    else        {rst_sync_n, first} <= {first, 1'b1};

endmodule
