// Helper divider chain: div2q and two div2h (f/8 into cml2cmos), tspcdiv4 (FBCK = f/32) and tspc2 (CNT_CLK = f/64).
`timescale 1ns / 1ps
/* verilator lint_off BLKSEQ */

module model_divider #(
  parameter real STEP_S = 0.25e-9
) (
  input  logic       step,
  input  logic       on,
  input  logic       en_h,
  input  logic       cnt_en,
  input  real        frequency,
  output real        feedback_at,  // FBCK rising edge in the last step, s after its start; -1 for none
  output logic       cnt_clk,
  output logic [1:0] cnt_state     // {DIVQ1, DIVQ0}
);

  real  phase, next_phase, edge_at;
  int   edges;
  logic q0, q1, q0_next, q1_next, count_next;

  initial begin
    phase = 0.0;
    feedback_at = -1.0;
    {cnt_clk, q1, q0} = 3'b000;
  end

  assign cnt_state = {q1, q0};

  // RIPPLE CHAIN
  // Each TSPC stage toggles on its clock's rising edge. cml2cmos stops the chain with CNT_EN low and the
  // div2h are off with EN_H low; the stages then keep their states for the read-out.
  always @(posedge step) begin
    edge_at = -1.0;
    {count_next, q1_next, q0_next} = {cnt_clk, q1, q0};
    if (on && en_h && cnt_en && frequency > 0.0) begin
      next_phase = phase + frequency * STEP_S / 8.0;
      edges = int'($floor(next_phase) - $floor(phase));
      for (int k = 1; k <= edges; k++) begin
        q0_next = !q0_next;
        if (q0_next) begin
          q1_next = !q1_next;
          if (q1_next) begin
            edge_at = ($floor(phase) + k - phase) * 8.0 / frequency;
            count_next = !count_next;
          end
        end
      end
      phase = next_phase;
    end
    feedback_at <= edge_at;
    {cnt_clk, q1, q0} <= {count_next, q1_next, q0_next};
  end

endmodule
