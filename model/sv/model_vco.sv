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

  localparam real PI = 3.141592653589793;

  int  points [BANDS];
  real table_vi [BANDS][MOST_POINTS];
  real table_f [BANDS][MOST_POINTS];
  real vp0, vreg0, k_p, k_vreg;

  // BAND PLACEMENT
  // A scenario may move every band by shift_hz, as a process that puts 6.4 GHz elsewhere in the band grid, and
  // bend every band by skew; both are zero for the fitted tables.
  real shift_hz = 0.0;
  real skew = 0.0;

  function automatic void place(input real shift, input real bend);
    if (bend < 0.0) $fatal(1, "plant: band skew %g is negative", bend);
    shift_hz = shift;
    skew = bend;
  endfunction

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

  function automatic real table_frequency(logic [2:0] b, real v);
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

  // A bent band keeps its table's ends and runs between them as f_0 + (f_1 - f_0) (x - sin(2 pi x) / 2 pi), with
  // x = ((VI - V_0) / (V_1 - V_0))^skew, so its slope falls to zero at both ends as a varactor's C-V step ends.
  function automatic real bent_frequency(logic [2:0] b, real v);
    int last;
    real x;
    last = points[b] - 1;
    if (v <= table_vi[b][0]) return table_f[b][0];
    if (v >= table_vi[b][last]) return table_f[b][last];
    x = ((v - table_vi[b][0]) / (table_vi[b][last] - table_vi[b][0])) ** skew;
    return table_f[b][0] + (table_f[b][last] - table_f[b][0]) * (x - $sin(2.0 * PI * x) / (2.0 * PI));
  endfunction

  function automatic real band_frequency(logic [2:0] b, real v);
    return (skew > 0.0 ? bent_frequency(b, v) : table_frequency(b, v)) + shift_hz;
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
