// refdet: REF_LOST rises t_d after the last REF rising edge and falls at the next one.
`timescale 1ns / 1ps
/* verilator lint_off BLKSEQ */

module model_refdet
  import model_params::*;
#(
  parameter real STEP_S = 0.25e-9
) (
  input  logic step,
  input  logic ref_edge,
  output logic ref_lost
);

  real t_d, since;

  initial begin
    t_d = positive("refdet_delay");
    since = 0.0;
    ref_lost = 1'b0;
  end

  always @(posedge step) begin
    since = ref_edge ? 0.0 : since + STEP_S;
    ref_lost <= since > t_d;
  end

endmodule
