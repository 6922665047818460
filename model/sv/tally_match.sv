// Sampled loop of the real-number plant in SS mode, started from a transistor run's preset for the comparison.
`timescale 1ns / 1ps
/* verilator lint_off BLKSEQ */

module tally_match;
  import model_params::*;

  localparam real STEP_S = 0.25e-9;
  localparam real STEP_NS = STEP_S * 1e9;
  localparam int  STEPS_PER_REF = 20;  // 200 MHz
  localparam real HARMONIC = 32.0;
  localparam real PI = 3.141592653589793;

  logic       step;
  int         count;
  logic       ref_edge;
  logic [1:0] trim;
  real        theta;
  real        cycles, vreg, vp, vi, i_p, i_i;
  /* verilator lint_off UNUSEDSIGNAL */
  real        frequency, vc, held;
  /* verilator lint_on UNUSEDSIGNAL */

  int  taken, edges, edge_limit;  // edges taken and reported
  real error_deg, start_vp, start_vi, read_ns;
  real lock_rad, error_rad, edge_ns;
  real read_error, read_at;
  logic pending;

  // BLOCKS
  // The bank code is held and every band carries the run's own line, so the code does not matter. R_Z stays
  // shorted (BYP) and the helper is off, as in the warm-start state.
  model_vco #(.STEP_S(STEP_S)) vco (.step, .on(1'b1), .bank(3'd0), .vi, .vp, .vreg, .frequency, .cycles);

  model_pump #(.STEP_S(STEP_S)) pump (.step, .ref_edge, .theta, .en_ss(1'b1), .trim, .held, .i_p, .i_i);

  model_lpf #(.STEP_S(STEP_S)) lpf (.step, .on(1'b1), .byp(1'b1), .pre(1'b0), .i_p, .i_i, .i_fll(0.0), .vp, .vi,
                                    .vc);

  // TIMEBASE
  // As in tally_plant, states move on the rising step edge and each REF edge is taken on a falling one. The first
  // REF edge comes at the first falling step edge and stands for the run's first edge.
  initial begin
    step = 1'b0;
    count = 0;
    ref_edge = 1'b0;
    theta = 0.0;
  end

  always #(STEP_NS / 2.0) step = ~step;

  always @(posedge step) count <= count + 1;

  // The sampled error is taken on the same falling step edge as REF, from the cycles the rising one left.
  always @(negedge step) begin
    ref_edge = (count % STEPS_PER_REF == 1);
    theta = 2.0 * PI * (cycles - $floor(cycles));
    if (ref_edge) begin
      error_rad = 2.0 * PI * (cycles - HARMONIC * taken) - lock_rad;
      edge_ns = $realtime - STEP_NS;
      taken++;
      pending = 1'b1;
    end
  end

  // PRESET
  // The run's first error sits on the zero where the loop's feedback is negative: pi for a P path of positive gain.
  // The held sample before the first edge is the one that holds VP where the run starts, and the pump's mirrors
  // have settled on it. The preset is placed a
  // quarter step in, after the blocks' start-up values, and the frequency taken at time zero is cleared, so that
  // the tank's phase moves only from the first edge on.
  initial begin
    if (!$value$plusargs("trim=%d", trim)) $fatal(1, "match: no +trim given");
    if (!$value$plusargs("edges=%d", edge_limit)) $fatal(1, "match: no +edges given");
    if (!$value$plusargs("error_deg=%f", error_deg)) $fatal(1, "match: no +error_deg given");
    if (!$value$plusargs("vp=%f", start_vp)) $fatal(1, "match: no +vp given");
    if (!$value$plusargs("vi=%f", start_vi)) $fatal(1, "match: no +vi given");
    if (!$value$plusargs("read_ns=%f", read_ns)) $fatal(1, "match: no +read_ns given");
    if (edge_limit < 1) $fatal(1, "match: %0d edges", edge_limit);
    if (read_ns < 0.0 || read_ns >= STEPS_PER_REF * STEP_NS) $fatal(1, "match: read %g ns after the edge", read_ns);
    vreg = value_of("osc_vreg0");
    #(STEP_NS / 4.0);
    lock_rad = (pump.g_p[trim] * vco.k_p > 0.0) ? PI : 0.0;
    vco.cycles = (lock_rad + error_deg * PI / 180.0) / (2.0 * PI);
    lpf.vp = start_vp;
    lpf.vc = start_vi;
    lpf.vi = start_vi;
    pump.held = (start_vp - lpf.v_b) / (pump.g_p[trim] * lpf.r_p);
    pump.mirror_p = pump.g_p[trim] * pump.held;
    pump.mirror_i = pump.g_i[trim] * pump.held;
    pump.i_p = pump.mirror_p;
    pump.i_i = pump.mirror_i;
    vco.frequency = 0.0;
  end

  // REPORT
  // The error is the tank's phase at each edge less 32 cycles an edge, from the lock zero. VP and VI are read
  // read_ns after the edge, as the loop bench reads them; read_ns is under a reference period.
  initial begin
    taken = 0;
    edges = 0;
    pending = 1'b0;
  end

  always begin
    wait (pending);
    pending = 1'b0;
    read_error = error_rad * 180.0 / PI;
    read_at = edge_ns;
    #(read_ns);
    $display("edge %0d %.6f %.6f %.6f %.6f", edges, read_at, read_error, vp, vi);
    edges++;
    if (edges == edge_limit) $finish;
  end

endmodule
