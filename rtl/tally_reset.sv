// Reset synchroniser: RST_N asserts the reset at once, with or without a clock, and releases it on the second edge.
`timescale 1ns / 1ps

module tally_reset (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic arm_n, released, first;

  // POWER-UP
  // Silicon holds every flop in reset while RST_N is low, from power-up on. A simulator has no power-up, and a
  // RST_N that is low from t = 0 makes no falling edge: Icarus then leaves every flop unknown and Verilator at 0
  // until the first clock edge. Outside synthesis the reset is held released for the first picosecond, so that
  // such a RST_N reaches every flop as a fall, in both simulators.
`ifdef SYNTHESIS
  assign arm_n = rst_n;
  assign rst_sync_n = rst_n & released;
`else
  // d_cosim's Verilator build ignores the delay (--no-timing) and has no power-up either; its flops start
  // released, so a fall of RST_N after t = 0 still reaches every flop at once.
  logic powered = 1'b0;
  /* verilator lint_off STMTDLY */
  initial #1ps powered = 1'b1;
  /* verilator lint_on STMTDLY */
  initial {released, first} = 2'b11;
  assign arm_n = rst_n | ~powered;
  assign rst_sync_n = ~powered | (rst_n & released);
`endif

  // RELEASE
  // The assertion passes straight from RST_N to every flop; only its release waits for two clock edges.
  always_ff @(posedge clk or negedge arm_n)
    if (!arm_n) {released, first} <= 2'b00;
    else        {released, first} <= {first, 1'b1};

endmodule
