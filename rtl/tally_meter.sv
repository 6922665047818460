// Oscillator count of one step: settle, open CNT_EN for W cycles, stop the chain and read its edges and states.
`timescale 1ns / 1ps

module tally_meter
  import tally_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        request,
  input  logic        first,    // the first count of a search, which waits for PRE as well
  input  logic        abort,
  input  logic [2:0]  w_code,
  input  logic        cnt_clk,
  input  logic        div_q0,
  input  logic        div_q1,
  output logic        cnt_en,
  output logic        done,
  output logic [15:0] value
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    RUN,
    STOP
  } phase_t;

  phase_t      phase;
  logic [11:0] timer;
  logic [11:0] run_last;
  logic [12:0] edges;
  logic        cnt_clk_s, q1_s, q0_s;
  logic [15:0] position, opening;

  assign run_last = (12'd16 << w_code) - 12'd1;

  // CNT_CLK DOMAIN
  // The edge counter is never cleared: the chain stands still whenever CNT_EN is low, so the logic reads it
  // before and after the window without a synchroniser and takes the difference.
  always_ff @(posedge cnt_clk or negedge rst_n)
    if (!rst_n) edges <= '0;
    else        edges <= edges + 1'b1;

  // TSPC STATES
  tally_sync cnt_sync (.clk, .rst_n, .d(cnt_clk), .q(cnt_clk_s));
  tally_sync q1_sync  (.clk, .rst_n, .d(div_q1),  .q(q1_s));
  tally_sync q0_sync  (.clk, .rst_n, .d(div_q0),  .q(q0_s));

  // The chain CNT_CLK, Q1, Q0 counts down by one each divider-input cycle and CNT_CLK rises on the wrap
  // from 0 to 7, so eight edges less the state is the number of input cycles, modulo 2^16.
  assign position = {edges, 3'b000} - 16'({cnt_clk_s, q1_s, q0_s});

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      timer <= '0;
      cnt_en <= 1'b0;
      done <= 1'b0;
      opening <= '0;
      value <= '0;
    end else begin
      done <= 1'b0;
      timer <= timer + 1'b1;
      if (abort) begin
        phase <= IDLE;
        cnt_en <= 1'b0;
      end else
        case (phase)
          IDLE:
            if (request) begin
              phase <= SETTLE;
              timer <= '0;
            end
          SETTLE:
            if (timer >= (first ? 12'(FIRST_SETTLE_CYCLES - 1) : 12'(SETTLE_CYCLES - 1))) begin
              phase <= RUN;
              timer <= '0;
              cnt_en <= 1'b1;
              opening <= position;
            end
          RUN:
            if (timer >= run_last) begin
              phase <= STOP;
              timer <= '0;
              cnt_en <= 1'b0;
            end
          STOP:
            if (timer >= 12'(STOP_CYCLES - 1)) begin
              phase <= IDLE;
              done <= 1'b1;
              value <= position - opening;
            end
          default: phase <= IDLE;
        endcase
    end

endmodule
