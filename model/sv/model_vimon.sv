// vimon: LO below V_LO and HI above V_HI on VI, both low while EN is low.
`timescale 1ns / 1ps
/* verilator lint_off BLKSEQ */

module model_vimon
  import model_params::*;
(
  input  logic step,
  input  logic en,
  input  real  vi,
  output logic lo,
  output logic hi
);

  real v_lo, v_hi;

  initial begin
    v_lo = positive("vimon_lo");
    v_hi = positive("vimon_hi");
    if (!(v_hi > v_lo)) $fatal(1, "plant: vimon window %g to %g V is empty", v_lo, v_hi);
    {lo, hi} = 2'b00;
  end

  always @(negedge step) begin
    lo = en && vi < v_lo;
    hi = en && vi > v_hi;
  end

endmodule
