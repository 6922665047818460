// Loop filter: R_P with C_P on VP, C_I on VC, R_Z to VI with C2, the R_Z bypass and the preset.
`timescale 1ns / 1ps
/* verilator lint_off BLKSEQ */

module model_lpf
  import model_params::*;
#(
  parameter real STEP_S = 0.25e-9
) (
  input  logic step,
  input  logic on,
  input  logic byp,
  input  logic pre,
  input  real  i_p,    // gmpump P output into VP
  input  real  i_i,    // gmpump I output into VC
  input  real  i_fll,  // fllpump into VI
  output real  vp,
  output real  vi,
  output real  vc
);

  real r_p, c_p, v_b, c_i, r_z, c_2, r_pre;
  real tau_p, tau_pre, charge, shared;

  initial begin
    r_p = positive("lpf_r_p");
    c_p = positive("lpf_c_p");
    v_b = positive("lpf_v_b");
    c_i = positive("lpf_c_i");
    r_z = positive("lpf_r_z");
    c_2 = positive("lpf_c_2");
    r_pre = positive("lpf_r_pre");
    tau_p = r_p * c_p;
    tau_pre = r_pre * c_i;
    vp = 0.0;
    vi = 0.0;
    vc = 0.0;
  end

  always @(posedge step)
    if (!on) begin
      vp <= 0.0;
      vi <= 0.0;
      vc <= 0.0;
    end else begin
      // PROPORTIONAL PATH
      // VP = V_B + R_P i_P through the pole 1/(R_P C_P), stepped exactly because tau_p is near the step.
      vp <= v_b + r_p * i_p + (vp - v_b - r_p * i_p) * $exp(-STEP_S / tau_p);

      // INTEGRAL PATH
      if (pre) begin
        vc <= v_b + (vc - v_b) * $exp(-STEP_S / tau_pre);
        vi <= v_b + (vi - v_b) * $exp(-STEP_S / tau_pre);
      end else if (byp) begin
        // R_Z shorted: C_I and C2 share one node, so the charges are pooled first.
        charge = c_i * vc + c_2 * vi + (i_i + i_fll) * STEP_S;
        shared = charge / (c_i + c_2);
        vc <= shared;
        vi <= shared;
      end else begin
        vc <= vc + (i_i + (vi - vc) / r_z) * STEP_S / c_i;
        vi <= vi + (i_fll + (vc - vi) / r_z) * STEP_S / c_2;
      end
    end

endmodule
