// Frequency count of one bank step: settle, count CNT_CLK over W cycles, stop and read.
`timescale 1ns / 1ps

module tally_meter
  import tally_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [2:0]  w_code,
  input  logic        cnt_clk,
  output logic        done,
  output logic [11:0] value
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
  logic        run;
  logic        busy;
  logic        seen;
  logic [11:0] count;

  assign run_last = (12'd16 << w_code) - 12'd1;

  tally_count #(.WIDTH(12)) counter (.clk, .rst_n, .run, .cnt_clk, .count, .busy);

  // The count is static once busy has fallen, so the bus is read without a synchroniser.
  // A dead CNT_CLK never raises busy and reads as zero.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      timer <= '0;
      run <= 1'b0;
      seen <= 1'b0;
      done <= 1'b0;
      value <= '0;
    end else begin
      done <= 1'b0;
      timer <= timer + 1'b1;
      case (phase)
        IDLE:
          if (start) begin
            phase <= SETTLE;
            timer <= '0;
          end
        SETTLE:
          if (timer == 12'(SETTLE_CYCLES - 1)) begin
            phase <= RUN;
            timer <= '0;
            run <= 1'b1;
            seen <= 1'b0;
          end
        RUN: begin
          seen <= seen | busy;
          if (timer == run_last) begin
            phase <= STOP;
            run <= 1'b0;
          end
        end
        STOP: begin
          seen <= seen | busy;
          if (!busy) begin
            phase <= IDLE;
            done <= 1'b1;
            value <= seen ? count : '0;
          end
        end
        default: phase <= IDLE;
      endcase
    end

endmodule
