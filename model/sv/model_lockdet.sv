// Lock detector: replica samples A_r sin(theta) against V_OS, each decision a sample late, toggles counted for FLAG.
`timescale 1ns / 1ps
/* verilator lint_off BLKSEQ */

module model_lockdet
  import model_params::*;
(
  input  logic step,
  input  logic ref_edge,
  input  real  theta,
  input  logic rst,     // LD_RST, high outside the counting window
  output logic cmp,
  output logic flag
);

  localparam int STAGES = 5;  // the flop chain of analog/lockdet.spice
  localparam int FLAG_COUNT = 2 ** (STAGES - 1);

  real a_r, v_os;
  int  toggles;
  logic decided;  // the last sample's decision, in its flop until the next sample
  logic cmp_next;

  initial begin
    a_r = positive("lockdet_a_s");
    v_os = positive("lockdet_v_os");
    if (!(v_os < a_r)) $fatal(1, "plant: lockdet offset %g V is beyond its sample %g V", v_os, a_r);
    cmp = 1'b0;
    decided = 1'b0;
    flag = 1'b0;
    toggles = 0;
  end

  // COMPARATOR AND TOGGLE CHAIN
  // A sample's decision reaches CMP as the next sample is taken, so CMP moves once a sample at most. The chain counts
  // CMP rising edges while FLAG is low, so FLAG holds until RST.
  always @(posedge step) begin
    cmp_next = cmp;
    if (ref_edge) begin
      cmp_next = decided;
      decided <= (a_r * $sin(theta) > v_os);
    end
    cmp <= cmp_next;
    if (rst) begin
      toggles <= 0;
      flag <= 1'b0;
    end else if (cmp_next && !cmp && !flag) begin
      toggles <= toggles + 1;
      flag <= (toggles + 1 >= FLAG_COUNT);
    end
  end

endmodule
