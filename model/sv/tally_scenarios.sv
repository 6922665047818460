// Cold start, relock, loss of reference and a phase step of the logic around the real-number plant.
`timescale 1ns / 1ps
/* verilator lint_off BLKSEQ */

module tally_scenarios;
  import tally_pkg::*;
  import model_params::*;

  localparam real PI = 3.141592653589793;
  localparam real LOCK_LIMIT_NS = 20000.0;
  localparam real HARMONIC = 32.0;
  localparam real F_TARGET = 6.4e9;

  logic       rst_n, supply_on, ref_run, phase_step;
  logic [1:0] rg_addr;
  logic [7:0] rg_wdata;
  logic       rg_we;
  logic       clk, pg, flag, cmp, lo, hi, ref_lost, cnt_clk;
  logic [1:0] cnt_state;
  logic       div_q0, div_q1;  // the sequencer's names for cnt_state
  logic       en_ss, en_fll, byp, pre, en_h, ld_rst, cnt_en, pfd_en, vim_en, lock;
  logic [2:0] bank;
  logic [1:0] trim;
  logic [1:0] operating_trim, trim_field;
  logic [7:0] rg_rdata;

  string scenario;
  int    failures;
  int    edges;
  real   error_rad;   // sampled phase error, unwrapped
  real   lock_rise_ns;
  real   forced_v;    // VC and VI while forced

  assign {div_q1, div_q0} = cnt_state;

  /* verilator lint_off UNUSEDSIGNAL */
  tally_logic logic_core (.*);
  /* verilator lint_on UNUSEDSIGNAL */

  tally_plant plant (.*);

  // CHECKS
  task automatic check(input logic condition, input string name);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, name);
    end
  endtask

  // SAMPLED PHASE
  // The error is the tank's phase at each REF edge less 32 times the reference's, kept unwrapped so that a cycle
  // slip shows as a 2 pi step.
  initial begin
    edges = 0;
    error_rad = 0.0;
  end

  always @(posedge plant.step)
    if (plant.ref_edge) begin
      error_rad = 2.0 * PI * (plant.cycles - HARMONIC * edges) - plant.ref_offset;
      edges++;
    end

  initial lock_rise_ns = -1.0;
  always @(posedge lock) if (lock_rise_ns < 0.0) lock_rise_ns = $realtime;

  // REGISTER PORT
  `include "tally_register_port.svh"

  // CTRL: the trim field of the operating pump trim, and on a warm start the bank override
  function automatic logic [7:0] control(input logic warm, input logic [2:0] code);
    return {trim_field, warm ? code : 3'd0, warm, warm, 1'b1};
  endfunction

  always @(posedge en_ss) check(trim === operating_trim, "pump trim at the operating code when EN_SS rises");

  // RUNS
  task automatic power_up();
    supply_on = 1'b1;
    #20 rst_n = 1'b1;
    #100;
  endtask

  task automatic run_until(input real limit_ns, output real at_ns);
    real start;
    start = $realtime;
    at_ns = -1.0;
    while ($realtime - start < limit_ns && !lock) #10;
    if (lock) at_ns = $realtime;
  endtask

  // Warm start on the band and VI that give 6.4 GHz, as the loop bench's preset does. The sequencer skips the
  // preset on a warm start, so VC and VI are held at the lock point until EN_SS rises.
  // EN_SS is waited for within the lock limit, so that a sequencer that ends in FAIL fails the scenario and does not
  // hold the run open.
  task automatic warm_lock();
    real at, start;
    forced_v = value_of("osc_vi_lock");
    force plant.lpf.vc = forced_v;
    force plant.lpf.vi = forced_v;
    power_up();
    write(ADDR_CTRL, control(1'b1, 3'(int'(value_of("osc_band_lock")))));
    start = $realtime;
    while (!en_ss && $realtime - start < LOCK_LIMIT_NS) #10;
    check(en_ss === 1'b1, "warm start raises EN_SS");
    release plant.lpf.vc;
    release plant.lpf.vi;
    run_until(LOCK_LIMIT_NS, at);
    check(at >= 0.0, "warm start raises LOCK");
    #3000;
  endtask

  function automatic real frequency_error_ppm(input real cycles_start, input int edges_start);
    return 1e6 * ((plant.cycles - cycles_start) / (HARMONIC * (edges - edges_start)) - 1.0);
  endfunction

  task automatic hold_check(input real span_ns, input string name);
    real cycles_start, ppm;
    int  edges_start;
    #(span_ns - 100.0);
    cycles_start = plant.cycles;
    edges_start = edges;
    #100;
    ppm = frequency_error_ppm(cycles_start, edges_start);
    $display("%s_freq_err_ppm = %.3f", name, ppm);
    check(lock === 1'b1, {name, ": LOCK held"});
    check(ppm < 20.0 && ppm > -20.0, {name, ": frequency within 20 ppm"});
  endtask

  // SCENARIOS
  task automatic cold_start();
    real at;
    power_up();
    write(ADDR_CTRL, control(1'b0, 3'd0));
    run_until(LOCK_LIMIT_NS + 5000.0, at);
    check(at >= 0.0 && lock_rise_ns <= LOCK_LIMIT_NS, "cold start: LOCK within 20 us of power-up");
    if (at >= 0.0) begin
      $display("lock_time_us = %.4f", lock_rise_ns / 1000.0);
      hold_check(3000.0, "cold");
    end else begin
      $display("cold start: LOCK low after %.1f us, sequencer in state %0d", $realtime / 1000.0,
               logic_core.state);
    end
  endtask

  // A cold start with every band moved by +band_shift_hz and bent by +band_skew, as a process can place 6.4 GHz
  // anywhere in the band grid. It waits twice the lock limit, so that a slow placement still gives its lock time,
  // and stops early in FAIL.
  int  centre_steps = 0;
  int  lock_falls = 0;
  real lock_off_hz = 0.0;  // the most the tank was off 6.4 GHz at a logic clock edge with LOCK high
  always @(logic_core.state) if (logic_core.state == ST_PRESET) centre_steps++;
  always @(negedge lock) if (lock_rise_ns >= 0.0) lock_falls++;
  always @(negedge clk)
    if (lock === 1'b1) begin
      if (plant.frequency - F_TARGET > lock_off_hz) lock_off_hz = plant.frequency - F_TARGET;
      if (F_TARGET - plant.frequency > lock_off_hz) lock_off_hz = F_TARGET - plant.frequency;
    end

  task automatic placed_start();
    real shift, bend, start;
    if (!$value$plusargs("band_shift_hz=%f", shift)) $fatal(1, "no +band_shift_hz given");
    if (!$value$plusargs("band_skew=%f", bend)) $fatal(1, "no +band_skew given");
    plant.vco.place(shift, bend);
    power_up();
    write(ADDR_CTRL, control(1'b0, 3'd0));
    start = $realtime;
    while ($realtime - start < 2.0 * LOCK_LIMIT_NS && !lock && logic_core.state != ST_FAIL) #10;
    $display("band_shift_hz = %.6e", plant.vco.shift_hz);
    $display("band_skew = %.6f", plant.vco.skew);
    $display("centre_steps = %0d", centre_steps);
    check(lock === 1'b1, "placed start: LOCK rises");
    if (lock === 1'b1) begin
      $display("lock_time_us = %.4f", lock_rise_ns / 1000.0);
      hold_check(3000.0, "placed");
      check(lock_falls == 0, "placed start: LOCK never falls once high");
      $display("lock_off_mhz = %.4f", lock_off_hz / 1e6);
    end else begin
      $display("placed start: LOCK low after %.1f us, sequencer in state %0d, bank %0d", $realtime / 1000.0,
               logic_core.state, bank);
    end
  endtask

  // Loss of lock: the integral node is kicked by 0.3 V, some 50 MHz, beyond what the sub-sampling loop pulls in.
  task automatic relock();
    real at;
    warm_lock();
    forced_v = plant.lpf.vc + 0.3;
    force plant.lpf.vc = forced_v;
    force plant.lpf.vi = forced_v;
    #5;
    release plant.lpf.vc;
    release plant.lpf.vi;
    #(2 * 1600.0 + 200.0);
    check(lock === 1'b0, "relock: LOCK falls after the loss of lock");
    run_until(LOCK_LIMIT_NS, at);
    check(at >= 0.0, "relock: LOCK again within 20 us");
    if (at >= 0.0) hold_check(3000.0, "relock");
  endtask

  // The reference stops for 500 ns; the step in progress must be redone once it returns. In LOCKED, VI must hold on
  // C_I; in FLL, with R_Z open, VC and VI settle towards each other, so the charge they share must hold instead;
  // in SEARCH the preset drives both, and nothing is held.
  function automatic real pooled();
    return (plant.lpf.c_i * plant.vc + plant.lpf.c_2 * plant.vi) / (plant.lpf.c_i + plant.lpf.c_2);
  endfunction

  task automatic stop_reference(input state_t step, input string name);
    real vi_held, pooled_held, lost_at, stop_at;
    vi_held = plant.vi;
    pooled_held = pooled();
    @(negedge plant.step);
    ref_run = 1'b0;
    stop_at = $realtime;
    wait (ref_lost);
    lost_at = $realtime;
    check(lost_at - stop_at < 50.0, {name, ": REF_LOST within 50 ns"});
    #20;
    check(lock === 1'b0 && en_ss === 1'b0 && en_fll === 1'b0, {name, ": LOCK, EN_SS and EN_FLL low"});
    #480;
    if (step == ST_LOCKED)
      check(plant.vi - vi_held < 0.01 && vi_held - plant.vi < 0.01, {name, ": VI held on C_I"});
    if (step == ST_FLL)
      check(pooled() - pooled_held < 0.01 && pooled_held - pooled() < 0.01, {name, ": charge on C_I and C2 held"});
    ref_run = 1'b1;
  endtask

  task automatic reference_loss();
    real at;
    warm_lock();
    stop_reference(ST_LOCKED, "reference loss in LOCKED");
    run_until(LOCK_LIMIT_NS, at);
    check(at >= 0.0, "reference loss in LOCKED: LOCK again within 20 us of the reference's return");
    if (at >= 0.0) hold_check(3000.0, "refloss");
  endtask

  // Loss during a cold start, once the sequencer has reached the given step.
  task automatic reference_loss_in(input state_t step, input string name, input string tag);
    real at, start;
    power_up();
    write(ADDR_CTRL, control(1'b0, 3'd0));
    start = $realtime;
    while ($realtime - start < LOCK_LIMIT_NS && logic_core.state != step) #10;
    check(logic_core.state == step, {name, ": the cold start reaches the step"});
    if (logic_core.state == step) begin
      #200;
      stop_reference(step, name);
      run_until(LOCK_LIMIT_NS, at);
      check(at >= 0.0, {name, ": LOCK within 20 us of the reference's return"});
      if (at >= 0.0) hold_check(3000.0, tag);
    end
  endtask

  task automatic step_response();
    real at_step, deviation, worst, settle_ns, start;
    logic steady;
    warm_lock();
    at_step = error_rad;
    phase_step = 1'b1;
    start = $realtime;
    worst = 0.0;
    settle_ns = -1.0;
    steady = 1'b1;
    while ($realtime - start < 4000.0) begin
      @(posedge plant.step);
      #0.01;
      if (!plant.ref_edge) continue;
      deviation = (error_rad - at_step) * 180.0 / PI;
      if (deviation > worst) worst = deviation;
      if (-deviation > worst) worst = -deviation;
      if (deviation > 1.0 || deviation < -1.0) settle_ns = -1.0;
      else if (settle_ns < 0.0) settle_ns = $realtime - start;
      steady = steady & (flag === 1'b0) & (lock === 1'b1);
    end
    $display("step_peak_deg = %.3f", worst);
    $display("step_settle_us = %.4f", settle_ns / 1000.0);
    check(steady, "phase step: FLAG low and LOCK high throughout");
    check(worst < 180.0, "phase step: no cycle slip");
    check(settle_ns >= 0.0 && settle_ns < 2000.0, "phase step: back within 1 deg in 2 us");
  endtask

  initial begin
    failures = 0;
    rst_n = 1'b0;
    supply_on = 1'b0;
    ref_run = 1'b1;
    phase_step = 1'b0;
    rg_addr = '0;
    rg_wdata = '0;
    rg_we = 1'b0;
    if (!$value$plusargs("trim=%d", operating_trim)) $fatal(1, "no +trim given");
    if (!$value$plusargs("trim_field=%d", trim_field)) $fatal(1, "no +trim_field given");
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario given");
    if (scenario == "cold") cold_start();
    else if (scenario == "relock") relock();
    else if (scenario == "refloss") reference_loss();
    else if (scenario == "refloss_search") reference_loss_in(ST_SEARCH, "reference loss in SEARCH", "refloss_search");
    else if (scenario == "refloss_fll") reference_loss_in(ST_FLL, "reference loss in FLL", "refloss_fll");
    else if (scenario == "step") step_response();
    else if (scenario == "placement") placed_start();
    else $fatal(1, "unknown scenario %s", scenario);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
