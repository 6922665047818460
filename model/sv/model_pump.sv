// Sampler banks and gmpump: v_s = A_s sin(theta) held for a reference period, i_P = G_P v_s, i_I = G_I v_s.
`timescale 1ns / 1ps
/* verilator lint_off BLKSEQ */

module model_pump
  import model_params::*;
(
  input  logic       step,
  input  logic       ref_edge,  // a REF rising edge at the start of this step
  input  real        theta,     // tank phase at that edge less the reference's, rad
  input  logic       en_ss,
  input  logic [1:0] trim,
  output real        held,      // the holding bank's sample, V
  output real        i_p,
  output real        i_i
);

  real a_s;
  real g_p [4];
  real g_i [4];

  initial begin
    a_s = positive("sampler_a_s");
    for (int t = 0; t < 4; t++) begin
      g_p[t] = value_of($sformatf("pump_g_p_%0d", t));
      g_i[t] = value_of($sformatf("pump_g_i_%0d", t));
      if (g_p[t] == 0.0 || g_i[t] == 0.0 || (g_p[t] > 0.0) != (g_i[t] > 0.0))
        $fatal(1, "plant: pump trim %0d gains %g and %g A/V differ in sign or vanish", t, g_p[t], g_i[t]);
    end
    held = 0.0;
    i_p = 0.0;
    i_i = 0.0;
  end

  // SAMPLE AND HOLD
  // Banks A and B alternate on successive edges and the pump always reads the one holding, so one held value
  // per edge stands for both (D = 1).
  always @(posedge step)
    if (ref_edge) held <= a_s * $sin(theta);

  // TRANSCONDUCTORS
  // The outputs are high-impedance with EN_SS low.
  always @(negedge step) begin
    i_p = en_ss ? g_p[trim] * held : 0.0;
    i_i = en_ss ? g_i[trim] * held : 0.0;
  end

endmodule
