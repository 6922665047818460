// The d_cosim port of tally_logic, started in the warm-start state for the loop bench's runs.
`timescale 1ns / 1ps

// The loop bench starts its runs at t = 0 with the loop already closed, as the register writes, the reset release
// and PG's synchroniser would leave it on entering WARM. The flops are set here and nowhere in rtl/, so the reset
// test and every other bench see the logic as it comes out of reset.
// d_cosim drives every output low through the operating point and sends the first evaluation 100 ps later, so
// the outputs that are high in WARM leave here inverted, and the bench's output bridge inverts them back: the
// analog blocks see the warm-start levels from the operating point on, with no edge at t = 0.
module tally_logic_warm
  import tally_pkg::*;
#(
  parameter logic [7:0]  CTRL = 8'h4F,  // warm start, override, enable, band and trim field
  parameter logic [22:0] HIGH = '0      // outputs high in WARM, in the order of outputs
) (
  input  logic [21:0] inputs,
  output logic [22:0] outputs
);

  localparam logic [22:0] LD_RST_BIT = 23'd1 << 12;

  logic [22:0] levels;
  logic [1:0]  entry;

  tally_logic_cosim port (.inputs, .outputs(levels));

  // LD_RST's cycle on entering WARM
  // LD_RST must be low through the operating point, and the first evaluation at t = 0 is already a clock edge that
  // ends the cycle in the logic, so the lock detector's chain gets its clearing cycle here, up to the next edge.
  always_ff @(posedge inputs[21]) entry <= {entry[0], 1'b0};

  assign outputs = (levels | (entry[1] ? LD_RST_BIT : '0)) ^ HIGH;

  initial begin
    entry = 2'b11;

    // RESET RELEASED, PG SYNCHRONISED HIGH
    port.logic_core.reset_sync.first = 1'b1;
    port.logic_core.reset_sync.released = 1'b1;
    port.logic_core.pg_sync.meta = 1'b1;
    port.logic_core.pg_sync.q = 1'b1;

    // REGISTERS
    port.logic_core.ctrl = CTRL;
    port.logic_core.win = WIN_RESET;
    port.logic_core.w_cal = WIN_RESET[7:5];
    port.logic_core.rg_rdata = CTRL;

    // JUST ENTERED WARM
    port.logic_core.state = ST_WARM;
    port.logic_core.timer = '0;
    port.logic_core.drive = drive_of(ST_WARM);
    port.logic_core.locked_q = 1'b0;
    port.logic_core.bank_code = CTRL[5:3];
    port.logic_core.search_bit = 2'd2;
    port.logic_core.window = '0;
    port.logic_core.ld_rst = 1'b1;
    port.logic_core.drift = 1'b1;
    port.logic_core.judge_pipe = '0;
  end

endmodule
