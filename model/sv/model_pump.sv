// Sampler banks and gmpump: v_s = (1 - m) A_s sin(theta) + m v_s held a reference period, i_P and i_I following
// G_P v_s and G_I v_s over the pump's settling times tau_P and tau_I.
`timescale 1ns / 1ps
/* verilator lint_off BLKSEQ */

module model_pump
  import model_params::*;
#(
  parameter real STEP_S = 0.25e-9
) (
  input  logic       step,
  input  logic       ref_edge,  // a REF rising edge at the start of this step
  input  real        theta,     // tank phase at that edge less the reference's, rad
  input  logic       en_ss,
  input  logic [1:0] trim,
  output real        held,      // the holding bank's sample, V
  output real        i_p,
  output real        i_i
);

  real a_s, memory, tau_p, tau_i, decay_p, decay_i;
  real g_p [4];
  real g_i [4];
  real mirror_p, mirror_i;  // the output mirrors' currents, which run with EN_SS low too

  initial begin
    a_s = positive("sampler_a_s");
    memory = value_of("sampler_memory");
    if (!(memory > -1.0 && memory < 1.0)) $fatal(1, "plant: sampler_memory = %g is not a share", memory);
    tau_p = value_of("pump_tau_p");
    tau_i = value_of("pump_tau_i");
    if (tau_p < 0.0 || tau_i < 0.0) $fatal(1, "plant: pump settling %g and %g s, negative", tau_p, tau_i);
    decay_p = (tau_p > 0.0) ? $exp(-STEP_S / tau_p) : 0.0;
    decay_i = (tau_i > 0.0) ? $exp(-STEP_S / tau_i) : 0.0;
    for (int t = 0; t < 4; t++) begin
      g_p[t] = value_of($sformatf("pump_g_p_%0d", t));
      g_i[t] = value_of($sformatf("pump_g_i_%0d", t));
      if (g_p[t] == 0.0 || g_i[t] == 0.0 || (g_p[t] > 0.0) != (g_i[t] > 0.0))
        $fatal(1, "plant: pump trim %0d gains %g and %g A/V differ in sign or vanish", t, g_p[t], g_i[t]);
    end
    held = 0.0;
    mirror_p = 0.0;
    mirror_i = 0.0;
    i_p = 0.0;
    i_i = 0.0;
  end

  // SAMPLE AND HOLD
  // Banks A and B alternate on successive edges and the pump always reads the one holding, so one held value
  // per edge stands for both (D = 1). A share of the last held sample is carried into the next.
  always @(posedge step)
    if (ref_edge) held <= (1.0 - memory) * a_s * $sin(theta) + memory * held;

  // TRANSCONDUCTORS
  // Each mirror settles on its held sample's current exactly over a step; EN_SS only steers it to the output.
  always @(negedge step) begin
    mirror_p = g_p[trim] * held + (mirror_p - g_p[trim] * held) * decay_p;
    mirror_i = g_i[trim] * held + (mirror_i - g_i[trim] * held) * decay_i;
    i_p = en_ss ? mirror_p : 0.0;
    i_i = en_ss ? mirror_i : 0.0;
  end

endmodule
