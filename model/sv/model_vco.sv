// Phase-domain model of the oscillator: f = f_b(VI) + K_P (VP - VP0) + K_VREG (VREG - VREG0).
`timescale 1ns / 1ps
/* verilator lint_off BLKSEQ */

module model_vco
  import model_params::*;
#(
  parameter real STEP_S = 0.25e-9
) (
  input  logic       step,
  input  logic       on,
  input  logic [2:0] bank,
  input  real        vi,
  input  real        vp,
  input  real        vreg,
  output real        frequency,  // Hz
  output real        cycles      // tank cycles since start
);

  localparam int BANDS = 8;
  localparam int MOST_POINTS = 8;

  int  points [BANDS];
  real table_vi [BANDS][MOST_POINTS];
  real table_f [BANDS][MOST_POINTS];
  real vp0, vreg0, k_p, k_vreg;

  // BAND TABLES
  // Each band is a piecewise-linear f(VI) through its measured points, held flat beyond the ends, where the
  // varactor has finished its C-V step.
  initial begin
    vp0 = value_of("osc_vp0");
    vreg0 = value_of("osc_vreg0");
    k_p = value_of("osc_k_p");
    k_vreg = value_of("osc_k_vreg");
    for (int b = 0; b < BANDS; b++) begin
      points[b] = int'(value_of($sformatf("osc_points_%0d", b)));
      if (points[b] < 2 || points[b] > MOST_POINTS)
        $fatal(1, "plant: band %0d has %0d points", b, points[b]);
      for (int k = 0; k < points[b]; k++) begin
        table_vi[b][k] = value_of($sformatf("osc_vi_%0d_%0d", b, k));
        table_f[b][k] = positive($sformatf("osc_f_%0d_%0d", b, k));
        if (k > 0 && !(table_vi[b][k] > table_vi[b][k - 1]))
          $fatal(1, "plant: band %0d points out of order at %0d", b, k);
      end
    end
  end

  function automatic real band_frequency(logic [2:0] b, real v);
    int last;
    last = points[b] - 1;
    if (v <= table_vi[b][0]) return table_f[b][0];
    if (v >= table_vi[b][last]) return table_f[b][last];
    for (int k = 1; k <= last; k++)
      if (v <= table_vi[b][k])
        return table_f[b][k - 1] + (table_f[b][k] - table_f[b][k - 1]) * (v - table_vi[b][k - 1])
                                   / (table_vi[b][k] - table_vi[b][k - 1]);
    return table_f[b][last];
  endfunction

  // TUNING
  // Derived values move on the falling step edge and states on the rising one, so every block integrates
  // over a step from the states at its start.
  initial frequency = 0.0;
  always @(negedge step)
    if (on) frequency = band_frequency(bank, vi) + k_p * (vp - vp0) + k_vreg * (vreg - vreg0);
    else frequency = 0.0;

  // PHASE
  initial cycles = 0.0;
  always @(posedge step) cycles <= cycles + frequency * STEP_S;

endmodule
