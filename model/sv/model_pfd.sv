// Tri-state PFD and fllpump: UP from REF, DN from FBCK, I_UP into VI and I_DN out of it while EN_FLL is high.
`timescale 1ns / 1ps
/* verilator lint_off BLKSEQ */

module model_pfd
  import model_params::*;
#(
  parameter real STEP_S = 0.25e-9
) (
  input  logic step,
  input  logic ref_edge,     // REF rising edge at the start of the step
  input  real  feedback_at,  // FBCK rising edge in the last step, -1 for none
  input  logic pfd_en,
  input  logic en_fll,
  output real  i_fll         // mean current into VI over the step
);

  real  i_up, i_dn, t_reset;
  logic up, dn, ref_last;
  logic up_now, dn_now;
  real  charge, since;

  // Both high: the reset pulse t_reset leaves only the currents' difference.
  task automatic reset_both();
    if (up_now && dn_now) begin
      charge += (i_up - i_dn) * t_reset;
      {up_now, dn_now} = 2'b00;
    end
  endtask

  initial begin
    i_up = positive("fll_i_up");
    i_dn = positive("fll_i_dn");
    t_reset = positive("pfd_t_reset");
    {up, dn, ref_last} = 3'b000;
    i_fll = 0.0;
  end

  // The divider reports the step just past, so the REF edge is taken one step late to match it.
  always @(posedge step) begin
    ref_last <= ref_edge;
    {up_now, dn_now} = {up, dn};
    charge = 0.0;
    since = 0.0;
    if (!pfd_en) {up_now, dn_now} = 2'b00;
    else begin
      if (ref_last) up_now = 1'b1;
      reset_both();
      if (feedback_at >= 0.0) begin
        charge += (i_up * up_now - i_dn * dn_now) * feedback_at;
        since = feedback_at;
        dn_now = 1'b1;
        reset_both();
      end
      charge += (i_up * up_now - i_dn * dn_now) * (STEP_S - since);
    end
    {up, dn} <= {up_now, dn_now};
    i_fll <= en_fll ? charge / STEP_S : 0.0;
  end

endmodule
