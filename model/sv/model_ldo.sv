// Regulator start-up: VREG at its regulated value once the input is on, PG t_pg after it.
`timescale 1ns / 1ps
/* verilator lint_off BLKSEQ */

module model_ldo
  import model_params::*;
#(
  parameter real STEP_S = 0.25e-9
) (
  input  logic step,
  input  logic supply_on,  // VDDH present
  output real  vreg,
  output logic pg
);

  real v_reg, t_pg, since;

  initial begin
    v_reg = positive("ldo_vreg");
    t_pg = positive("ldo_pg_delay");
    since = 0.0;
    vreg = 0.0;
    pg = 1'b0;
  end

  // The blocks on VREG are taken as running from PG on; before it VREG is taken as zero.
  always @(posedge step) begin
    since = supply_on ? since + STEP_S : 0.0;
    pg <= since >= t_pg;
    vreg <= (since >= t_pg) ? v_reg : 0.0;
  end

endmodule
