// Self-checking bench of tally_logic closed around the real-number plant, one named case a run.
`timescale 1ns / 1ps

module tally_logic_bench;
  import tally_pkg::*;

  localparam real PI = 3.141592653589793;
  localparam real F_TARGET = 6.4e9;
  localparam real LOCK_LIMIT_NS = 20000.0;
  localparam real F_TH = 10e6;           // the lock detector's threshold at the reset window
  localparam real LOCK_OFF_HZ = 1e6;     // LOCK high with a working detector
  localparam real CHECK_COUNT_HZ = 6.25e6;  // one count of CHECK at W = 128, LOCK high with a faulty detector
  localparam real SETTLED_BY_NS = 100000.0;  // a faulty detector: the sequencer stops retrying by then

  logic       rst_n = 1'b0, supply_on = 1'b0, ref_run = 1'b1, phase_step = 1'b0;
  logic       injected = 1'b0;  // REF_LOST pulse from the bench, clock running
  logic [1:0] rg_addr = '0;
  logic [7:0] rg_wdata = '0;
  logic       rg_we = 1'b0;
  logic       clk, pg, flag, cmp, lo, hi, plant_lost, cnt_clk;
  logic       flag_in, cmp_in;
  logic [1:0] cnt_state;
  `include "tally_logic_outputs.svh"

  string case_name;
  int    failures = 0, counts = 0, forcing = 0;
  real   lock_at_ns = -1.0;

  tally_logic dut (
    .clk, .rst_n, .pg, .flag(flag_in), .cmp(cmp_in), .lo, .hi, .ref_lost(plant_lost | injected), .cnt_clk,
    .div_q0(cnt_state[0]), .div_q1(cnt_state[1]), .rg_addr, .rg_wdata, .rg_we,
    .en_ss, .en_fll, .byp, .pre, .en_h, .bank, .trim, .ld_rst, .cnt_en, .pfd_en, .vim_en, .lock, .rg_rdata
  );

  tally_plant plant (
    .en_ss, .en_fll, .byp, .pre, .en_h, .bank, .trim, .ld_rst, .cnt_en, .pfd_en, .vim_en,
    .supply_on, .ref_run, .phase_step,
    .clk, .pg, .flag, .cmp, .lo, .hi, .ref_lost(plant_lost), .cnt_clk, .cnt_state
  );

  // CHECKS
  `include "tally_check.svh"

  // DETECTOR FAULTS
  // A faulty lock detector stands in for the plant's at the logic's CMP and FLAG: its comparator stuck low or high
  // from power-up, or disturbed at each sample with a chance of one in ten (every 50 ns on average) from a fixed
  // seed, either flipped for that sample alone (GLITCH) or left flipped until the next disturbance (CHATTER). Its own
  // chain counts the rising edges of that CMP as lockdet's does, so a stuck comparator leaves FLAG low.
  typedef enum int {WORKING, STUCK_LOW, STUCK_HIGH, GLITCH, CHATTER} detector_t;
  detector_t detector = WORKING;
  logic [31:0] noise = 32'h2545F491;
  logic cmp_fault = 1'b0, flag_fault = 1'b0, flipped = 1'b0;
  int   fault_toggles = 0;

  function automatic logic [31:0] xorshift(input logic [31:0] value);
    logic [31:0] x;
    x = value ^ (value << 13);
    x = x ^ (x >> 17);
    return x ^ (x << 5);
  endfunction

  always @(posedge plant.step) begin
    logic level;
    level = cmp_fault;
    if (plant.ref_edge) begin
      noise = xorshift(noise);
      case (detector)
        STUCK_LOW: level = 1'b0;
        STUCK_HIGH: level = 1'b1;
        GLITCH: level = cmp ^ (noise % 10 == 0);
        default: begin
          flipped = flipped ^ (noise % 10 == 0);
          level = cmp ^ flipped;
        end
      endcase
    end
    if (ld_rst) begin
      fault_toggles <= 0;
      flag_fault <= 1'b0;
    end else if (level && !cmp_fault && !flag_fault) begin
      fault_toggles <= fault_toggles + 1;
      flag_fault <= (fault_toggles + 1 >= 16);
    end
    cmp_fault <= level;
  end

  assign cmp_in = (detector == WORKING) ? cmp : cmp_fault;
  assign flag_in = (detector == WORKING) ? flag : flag_fault;

  // Checked on the falling step edge, away from the clock's and the plant's edges; an illegal code is reported
  // once each time it appears.
  logic illegal_seen = 1'b0;
  always @(negedge plant.step) begin
    if (!forcing && dut.state > ST_PRESET && !illegal_seen)
      check(1'b0, $sformatf("illegal state code %0d", dut.state));
    illegal_seen = (dut.state > ST_PRESET);
    if (dut.hold_any && (en_ss || en_fll || pfd_en || cnt_en || lock))
      check(1'b0, "an enable or LOCK high under the REF_LOST hold");
  end

  always @(posedge lock) if (lock_at_ns < 0.0) lock_at_ns = $realtime;

  // LOCK OFF FREQUENCY
  // At every logic cycle, half a cycle after its edge, LOCK must be low while the tank is more than 1 MHz from
  // 6.4 GHz, or one CHECK count with a faulty detector. Only after the bench itself has moved a locked plant (a kick
  // or a band move) may LOCK stay high while the detector answers, for at most two lock windows; each such move sets
  // moved_at_ns.
  real moved_at_ns = -1.0e9;
  real off_mhz = 0.0;     // the largest offset seen with LOCK high outside that grace, MHz
  logic off_reported = 1'b0;

  always @(negedge clk) begin
    real offset, grace_ns, limit;
    offset = plant.frequency - F_TARGET;
    if (offset < 0.0) offset = -offset;
    grace_ns = 2.0 * (10.0 * (real'(dut.window_last) + 1.0)) + 100.0;
    limit = (detector == WORKING) ? LOCK_OFF_HZ : CHECK_COUNT_HZ;
    if (lock === 1'b1 && $realtime - moved_at_ns > grace_ns) begin
      if (offset / 1e6 > off_mhz) off_mhz = offset / 1e6;
      if (offset > limit && !off_reported) begin
        check(1'b0, $sformatf("LOCK high with the tank at %.4f GHz, %.1f MHz from 6.4 GHz",
                              plant.frequency / 1e9, offset / 1e6));
        off_reported = 1'b1;
      end
    end
    if (lock !== 1'b1) off_reported = 1'b0;
  end

  // STATE TRACE
  real changed_at_ns = 0.0;

  always @(dut.state) begin
    changed_at_ns = $realtime;
    $display("%0.1f ns: %s, bank %0d, VI %.3f V, %.4f GHz", $realtime, dut.state.name(), bank, plant.vi,
             plant.frequency / 1e9);
  end

  // EXACT COUNT
  // Every count the sequencer takes must equal the divide-by-8 edges of the plant's chain while CNT_EN was high.
  real opening;
  always @(posedge cnt_en) opening = plant.divider.phase;
  always @(posedge clk) if (dut.measured && !forcing) begin
    counts++;
    $display("%0.1f ns: count %0d of %0d in %s", $realtime, dut.count, dut.target, dut.state.name());
    check(int'(dut.count) == int'($floor(plant.divider.phase) - $floor(opening)),
          $sformatf("count %0d against %0.0f chain edges", dut.count,
                    $floor(plant.divider.phase) - $floor(opening)));
  end

  // REGISTER PORT
  `include "tally_register_port.svh"

  // trim field 10 (pump trim 3, the plant's test condition) unless the case gives one (+trim_field=N); enable, warm
  // and override as given
  logic [1:0] trim_field = 2'd2;

  function automatic logic [7:0] control(input logic warm, input logic override, input logic [2:0] code);
    return {trim_field, code, override, warm, 1'b1};
  endfunction

  // RUNS
  task automatic power_up();
    supply_on = 1'b1;
    #20 rst_n = 1'b1;
    #100;
  endtask

  task automatic wait_state(input state_t wanted, input real limit_ns, output logic reached);
    real start;
    start = $realtime;
    while (dut.state != wanted && $realtime - start < limit_ns) #1;
    reached = (dut.state == wanted);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #0.1;
  endtask

  // band centre (VI at the preset) against 6.4 GHz
  function automatic real centre_error(input logic [2:0] code);
    real error;
    error = plant.vco.band_frequency(code, 1.25) - F_TARGET;
    return error < 0.0 ? -error : error;
  endfunction

  // mean frequency over 1 us against 6.4 GHz, in ppm
  task automatic frequency_ppm(output real ppm);
    real start;
    start = plant.cycles;
    #1000;
    ppm = ((plant.cycles - start) / 1000e-9 / F_TARGET - 1.0) * 1e6;
  endtask

  // With nearest set, the band must be the one nearest 6.4 GHz at mid-window, as a search leaves it.
  task automatic expect_locked(input string name, input logic nearest);
    logic [7:0] status, flags;
    real ppm, best;
    read(ADDR_STATUS, status);
    read(ADDR_BANK, flags);
    check(lock === 1'b1 && status[7:4] == ST_LOCKED, {name, ": LOCK high and STATUS in LOCKED"});
    check(!status[0] && !status[1], {name, ": neither wrong_harmonic nor cal_fail"});
    check(!flags[BANK_CMP_SILENT], {name, ": cmp_silent clear with a working detector"});
    frequency_ppm(ppm);
    $display("%s: bank %0d, %.3f ppm, lock at %.3f us", name, bank, ppm, lock_at_ns / 1000.0);
    check(ppm < 20.0 && ppm > -20.0, {name, ": locked within 20 ppm of 6.4 GHz"});
    best = 1e12;
    for (int b = 0; b < 8; b++) if (centre_error(3'(b)) < best) best = centre_error(3'(b));
    // a search count is 25 MHz at W = 128, and two counts' error can swap bands that are that close
    if (nearest) check(centre_error(bank) <= best + 50e6,
          $sformatf("%s: bank %0d is %.1f MHz off where the nearest is %.1f", name, bank,
                    centre_error(bank) / 1e6, best / 1e6));
  endtask

  // the sequencer back in LOCKED within 20 us, on a good lock
  task automatic expect_relock(input string name, input logic nearest);
    logic reached;
    wait_state(ST_LOCKED, LOCK_LIMIT_NS, reached);
    check(reached, {name, ": LOCKED again"});
    if (reached) begin
      #100;
      expect_locked(name, nearest);
    end
  endtask

  // a cold start, up to the given state
  task automatic cold_into(input state_t during, input string name);
    logic reached;
    power_up();
    write(ADDR_CTRL, control(1'b0, 1'b0, 3'd0));
    wait_state(during, LOCK_LIMIT_NS, reached);
    check(reached, {name, ": state reached"});
  endtask

  task automatic cold_lock(input string name);
    logic reached;
    power_up();
    write(ADDR_CTRL, control(1'b0, 1'b0, 3'd0));
    wait_state(ST_LOCKED, LOCK_LIMIT_NS + 5000.0, reached);
    check(reached, {name, ": LOCKED reached"});
    check(lock_at_ns > 0.0 && lock_at_ns <= LOCK_LIMIT_NS, {name, ": LOCK within 20 us of power-up"});
    if (reached) begin
      #100;
      expect_locked(name, 1'b1);
    end
  endtask

  // Warm start: VC and VI are held at the preset until EN_SS rises, as the loop bench's .ic does. The code is a
  // preset unless the case sets the override too (+override=1).
  real forced_v;
  logic warm_override;

  task automatic warm_start(input logic [2:0] code, input real vi);
    forced_v = vi;
    force plant.lpf.vc = forced_v;
    force plant.lpf.vi = forced_v;
    write(ADDR_CTRL, control(1'b1, warm_override, code));
    wait (en_ss);
    release plant.lpf.vc;
    release plant.lpf.vi;
  endtask

  real preset_vi;
  int  warm_band;

  task automatic warm_lock(input string name, output logic reached);
    power_up();
    warm_start(3'(warm_band), preset_vi);
    wait_state(ST_LOCKED, 6000.0, reached);
    check(reached, {name, ": warm start locked first"});
  endtask

  // every band of the plant moved by the same step, as a drift after calibration
  task automatic move_bands(input real offset_hz);
    moved_at_ns = $realtime;
    for (int b = 0; b < 8; b++)
      for (int k = 0; k < plant.vco.points[b]; k++) plant.vco.table_f[b][k] += offset_hz;
  endtask

  // CASES
  task automatic cold();
    cold_lock("cold start");
    check(counts >= 4, $sformatf("cold start: %0d counts, search and CHECK take at least 4", counts));
    $display("lock_time_us = %.3f", lock_at_ns / 1000.0);
  endtask

  // Bands whose f(VI) bends: the search may leave a band that reaches 6.4 GHz only beyond vimon's window, and
  // CENTRE then steps it, so the band is not checked against the nearest at mid-window. The cold start must still
  // lock within 20 us.
  int steps = 0;
  always @(dut.state) if (dut.state == ST_PRESET) steps++;

  task automatic bent();
    logic reached;
    power_up();
    write(ADDR_CTRL, control(1'b0, 1'b0, 3'd0));
    wait_state(ST_LOCKED, LOCK_LIMIT_NS + 15000.0, reached);
    $display("bent bands: %0d CENTRE steps", steps);
    check(reached, "bent bands: LOCKED reached");
    check(lock_at_ns > 0.0 && lock_at_ns <= LOCK_LIMIT_NS,
          $sformatf("bent bands: LOCK within 20 us of power-up with %0d CENTRE steps", steps));
    $display("lock_time_us = %.3f", lock_at_ns / 1000.0);
    if (reached) begin
      #100;
      expect_locked("bent bands", 1'b0);
    end
  endtask

  // A faulty detector from power-up: LOCK never high more than one CHECK count off (checked at every cycle above),
  // the fault in STATUS or BANK, and the sequencer in FAIL or LOCKED by 100 us with no step after it.
  task automatic faulty_detector();
    logic [7:0] status, flags;
    string name;
    name = detector.name();
    power_up();
    write(ADDR_CTRL, control(1'b0, 1'b0, 3'd0));
    while ($realtime < SETTLED_BY_NS && dut.state != ST_FAIL) #100;
    if (dut.state == ST_LOCKED) #(LOCK_LIMIT_NS / 2.0);
    read(ADDR_STATUS, status);
    read(ADDR_BANK, flags);
    $display("%s: %s, STATUS %02h, BANK %02h, last step at %.3f us, LOCK first at %.3f us", name,
             dut.state.name(), status, flags, changed_at_ns / 1000.0, lock_at_ns / 1000.0);
    check(dut.state == ST_FAIL || dut.state == ST_LOCKED, {name, ": FAIL or LOCKED"});
    check(changed_at_ns < SETTLED_BY_NS, {name, ": no step after 100 us"});
    if (detector == GLITCH || detector == CHATTER)
      check(status[1] || flags[BANK_LOCK_LOST], {name, ": cal_fail or lock_lost set"});
    else check(flags[BANK_CMP_SILENT] === 1'b1, {name, ": cmp_silent set"});
    if (lock_at_ns > 0.0 && dut.state != ST_LOCKED) check(flags[BANK_LOCK_LOST], {name, ": lock_lost set"});
  endtask

  // WIN written to 0 in the middle of a count: the calibration keeps the W it started with, so the search still
  // picks the nearest band and CHECK passes the 32nd harmonic; the write acts from the next calibration on.
  task automatic window_in_count(input state_t during);
    logic reached;
    logic [7:0] status;
    string name;
    name = $sformatf("WIN written in a %s count", during.name());
    cold_into(during, name);
    wait (dut.meter.phase == 2'd2);
    cycles(60);
    write(ADDR_WIN, 8'h00);
    check(dut.w_cal == WIN_RESET[7:5], {name, ": the calibration's W is kept"});
    wait_state(ST_LOCKED, LOCK_LIMIT_NS, reached);
    read(ADDR_STATUS, status);
    check(reached && !status[0] && !status[1], {name, ": LOCKED with neither wrong_harmonic nor cal_fail"});
    if (reached) begin
      #100;
      expect_locked(name, 1'b1);
    end
  endtask

  task automatic warm();
    real enable_at;
    logic reached;
    power_up();
    warm_start(3'(warm_band), preset_vi);
    enable_at = $realtime;
    #0.1;
    check(dut.state == ST_WARM && byp && !en_h && !en_fll && !lock, "warm start: WARM with the helper off");
    wait_state(ST_CHECK, 2000.0, reached);
    check(reached && lock_at_ns < 0.0, "warm start: CHECK after the first window, LOCK still low");
    check($realtime - enable_at > 1600.0, "warm start: a whole window before CHECK");
    cycles(2);
    check(en_h && en_ss && !en_fll, "warm start: CHECK powers the helper");
    wait_state(ST_LOCKED, 4000.0, reached);
    check(reached, "warm start: LOCKED after CHECK");
    #100;
    expect_locked("warm start", 1'b1);
  endtask

  // The plant's lock detector sees a beat only when the loop has let go: a 0.3 V kick on VC and VI, some 50 MHz.
  task automatic relock();
    logic reached;
    logic [7:0] flags;
    cold_lock("relock");
    forced_v = plant.lpf.vc + 0.3;
    force plant.lpf.vc = forced_v;
    force plant.lpf.vi = forced_v;
    moved_at_ns = $realtime;
    #5;
    release plant.lpf.vc;
    release plant.lpf.vi;
    lock_at_ns = -1.0;
    wait_state(ST_FLL, 2 * 1700.0, reached);
    check(reached && !lock, "relock: FLAG takes LOCKED back to FLL");
    expect_relock("relock", 1'b1);

    // lock_lost is sticky: a write of 0 leaves it, a write of 1 to its bit clears it
    read(ADDR_BANK, flags);
    check(flags[BANK_LOCK_LOST] === 1'b1, "relock: lock_lost set");
    write(ADDR_BANK, 8'h00);
    read(ADDR_BANK, flags);
    check(flags[BANK_LOCK_LOST] === 1'b1, "relock: lock_lost kept by a write of 0");
    write(ADDR_BANK, 8'(1 << BANK_LOCK_LOST));
    read(ADDR_BANK, flags);
    check(flags[BANK_LOCK_LOST] === 1'b0 && flags[2:0] == bank, "relock: lock_lost cleared, the code kept");
  endtask

  // The bands drift up after lock, beyond what band 3 reaches: the loop lets go, FLL rails VI low, and CENTRE
  // steps the code down in frequency until a band reaches 6.4 GHz, or fails after two steps.
  task automatic drift(input real offset_hz, input int steps);
    logic reached;
    logic [7:0] status;
    logic [2:0] code;
    cold_lock("drift");
    code = bank;
    move_bands(offset_hz);
    lock_at_ns = -1.0;
    wait_state(ST_FLL, 2 * 1700.0, reached);
    check(reached && !lock, "drift: the loop lets go and LOCKED is left for FLL");
    if (steps <= 2) begin
      wait_state(ST_LOCKED, 2 * LOCK_LIMIT_NS, reached);
      check(reached && bank == code + 3'(steps), $sformatf("drift: LOCKED again on bank %0d", bank));
      if (reached) begin
        #100;
        expect_locked("drift", 1'b1);
      end
    end else begin
      wait_state(ST_FAIL, 2 * LOCK_LIMIT_NS, reached);
      read(ADDR_STATUS, status);
      check(reached && status[1] && bank == code + 3'd2,
            $sformatf("drift beyond two bands: FAIL with cal_fail on bank %0d", bank));
      check(lock_at_ns < 0.0, "drift beyond two bands: LOCK stays low");
    end
  endtask

  // A slow drift down in lock moves VI above vimon's HI, set low for this case: after a whole window out of its
  // window, LOCKED goes to CENTRE, which steps the code up in frequency.
  task automatic recentre();
    logic reached;
    logic [2:0] code;
    cold_lock("recentre");
    code = bank;
    repeat (40) begin
      move_bands(-0.5e6);
      #100;
    end
    check(lock === 1'b1, "recentre: lock held through the drift");
    wait_state(ST_CENTRE, 2 * 1700.0, reached);
    check(reached && hi, "recentre: HI over a window takes LOCKED to CENTRE");
    lock_at_ns = -1.0;
    wait_state(ST_LOCKED, LOCK_LIMIT_NS, reached);
    check(reached && bank == code - 3'd1, $sformatf("recentre: LOCKED again on bank %0d", bank));
    if (reached) begin
      #100;
      expect_locked("recentre", 1'b0);
    end
  endtask

  // CHECK reads the 33rd harmonic every time: two retries from SEARCH, then FAIL.
  int checks = 0;

  task automatic harmonic_retries();
    logic reached;
    logic [7:0] status;
    power_up();
    write(ADDR_CTRL, control(1'b0, 1'b0, 3'd0));
    wait_state(ST_FAIL, 4 * LOCK_LIMIT_NS, reached);
    read(ADDR_STATUS, status);
    check(reached && status[0] && status[1], "harmonic retries: FAIL with wrong_harmonic and cal_fail");
    check(checks == 3, $sformatf("harmonic retries: %0d CHECKs, one and two retries", checks));
    check(lock_at_ns < 0.0, "harmonic retries: LOCK never high");
  endtask

  always @(dut.state)
    if (case_name == "harmonic_retries") begin
      if (dut.state == ST_CHECK) begin
        checks++;
        forcing = 1;
        force dut.count = 16'd1056;
      end else begin
        release dut.count;
        forcing = 0;
      end
    end

  // The reference stops for 300 ns inside the given state and the interrupted step is redone.
  task automatic reference_loss(input state_t during, input int into);
    logic reached;
    logic [7:0] status;
    logic [2:0] code;
    string name;
    name = $sformatf("loss of reference in %s", during.name());
    cold_into(during, name);
    cycles(into);
    code = bank;
    @(negedge plant.step) ref_run = 1'b0;
    #60;
    check(dut.hold && !en_ss && !en_fll && !pfd_en && !cnt_en && !lock, {name, ": outputs gated"});
    #240;
    ref_run = 1'b1;
    cycles(6);
    if (during == ST_LOCKED) check(dut.state == ST_FLL, {name, ": LOCKED left for FLL"});
    else check(dut.state == during && dut.timer < 4 && bank == code, {name, ": step restarts"});
    if (during == ST_SEARCH) check(dut.meter.phase == 2'd1, {name, ": count restarts with its settling"});
    read(ADDR_STATUS, status);
    check(status[STATUS_REF_LOST], {name, ": STATUS ref_lost set"});
    lock_at_ns = -1.0;
    expect_relock(name, 1'b1);
  endtask

  // A warm start on a band two away locks on the 31st or 33rd harmonic and CHECK flags it. The warm start's band is
  // a preset, so the sequencer falls back to the cold path and locks at 6.4 GHz with the status still set. With the
  // override set the band stays: the helper loop rails VI on it and calibration fails, LOCK never high.
  task automatic harmonic();
    logic reached;
    logic [7:0] status;
    power_up();
    warm_start(3'(warm_band), preset_vi);
    wait_state(ST_CHECK, 2000.0, reached);
    check(reached, "wrong harmonic: CHECK after the first window");
    wait (dut.wrong_harmonic || dut.state != ST_CHECK);
    $display("wrong harmonic: count %0d, plant at %.4f GHz", dut.count, plant.frequency / 1e9);
    check(dut.wrong_harmonic === 1'b1, "wrong harmonic: flagged by CHECK");
    if (warm_override) begin
      wait_state(ST_FAIL, LOCK_LIMIT_NS, reached);
      read(ADDR_STATUS, status);
      check(reached && status[0] && status[1], "wrong harmonic, override: FAIL with wrong_harmonic and cal_fail");
      check(lock_at_ns < 0.0, "wrong harmonic, override: LOCK never high");
    end else begin
      check(lock_at_ns < 0.0, "wrong harmonic: LOCK low through CHECK");
      wait_state(ST_LOCKED, LOCK_LIMIT_NS, reached);
      check(reached, "wrong harmonic: LOCKED after the fall-back to SEARCH");
      if (reached) begin
        #100;
        read(ADDR_STATUS, status);
        check(status[0] && !status[1], "wrong harmonic: LOCKED with wrong_harmonic still set, cal_fail clear");
        check(lock === 1'b1 && plant.frequency > F_TARGET - F_TH && plant.frequency < F_TARGET + F_TH,
              $sformatf("wrong harmonic: LOCK at %.4f GHz", plant.frequency / 1e9));
      end
    end
  endtask

  task automatic expect_failure(input string name, input logic [7:0] ctrl_value);
    logic reached;
    logic [7:0] status;
    power_up();
    write(ADDR_CTRL, ctrl_value);
    wait_state(ST_FAIL, LOCK_LIMIT_NS + 10000.0, reached);
    read(ADDR_STATUS, status);
    check(reached && status[1] && status[7:4] == ST_FAIL, {name, ": FAIL with cal_fail"});
    check(lock_at_ns < 0.0 && !en_ss && !en_fll && !en_h, {name, ": LOCK never high, analog controls off"});
  endtask

  task automatic force_illegal(input string name);
    @(negedge clk);
    forcing = 1;
    force dut.state = state_t'(4'd13);
    @(posedge clk);
    #0.1;
    release dut.state;
    check(!lock && !en_ss, {name, ": outputs off"});
    cycles(1);
    forcing = 0;
    check(dut.state == ST_RESET, {name, ": back to RESET on the next edge"});
  endtask

  task automatic illegal();
    logic reached;
    warm_lock("illegal state", reached);
    force_illegal("illegal state");
    cycles(1);
    check(dut.state == ST_LDO, "illegal state: enable still set, so LDO follows");

    // the same with the hold set, which freezes every legal state
    wait_state(ST_WARM, 1000.0, reached);
    injected = 1'b1;
    cycles(4);
    force_illegal("illegal state under the hold");
    injected = 1'b0;
    wait_state(ST_WARM, 1000.0, reached);
    check(reached, "illegal state under the hold: warm start again once the hold clears");
  endtask

  // Writes the sequencer must answer in a defined way: BANK is read-only, WIN = 0 gives T_win = 100 ns and
  // W = 16 cycles.
  task automatic bad_writes();
    logic reached;
    logic [7:0] data;
    int gap, longest;
    real opened;
    power_up();
    write(ADDR_WIN, 8'h00);
    write(ADDR_BANK, 8'hFF);
    read(ADDR_BANK, data);
    check(data == {5'd0, BANK_RESET}, $sformatf("bad writes: BANK reads %02h after a write of FF", data));
    read(ADDR_CTRL, data);
    check(data == 8'h00, "bad writes: CTRL untouched by the BANK write");
    write(ADDR_CTRL, control(1'b0, 1'b0, 3'd0));
    @(posedge cnt_en) opened = $realtime;
    @(negedge cnt_en);
    check($realtime - opened == 160.0, $sformatf("bad writes: CNT_EN high for %.1f ns at W = 16", $realtime - opened));
    wait_state(ST_LOCKED, LOCK_LIMIT_NS + 5000.0, reached);
    check(reached, "bad writes: locks with W = 16");
    longest = 0;
    gap = 0;
    repeat (60) begin
      @(posedge clk);
      gap = ld_rst ? 0 : gap + 1;
      if (gap > longest) longest = gap;
    end
    check(longest == 10, $sformatf("bad writes: detector window %0d cycles at T_win = 100 ns", longest));
  endtask

  // WIN rewritten to a shorter window near the end of a long one: the window ends at once, no wrap.
  task automatic window_rewrite();
    logic reached;
    int gap;
    real opened;
    warm_lock("window rewrite", reached);
    wait (dut.window == 9'd150);
    write(ADDR_WIN, {3'd3, 5'd3});
    gap = 0;
    while (!ld_rst && gap < 400) begin
      @(posedge clk);
      gap++;
    end
    check(gap < 5, $sformatf("window rewrite: window ended %0d cycles after the write", gap));
    @(negedge ld_rst) opened = $realtime;
    @(posedge ld_rst);
    check($realtime - opened == 400.0,
          $sformatf("window rewrite: next window %.1f ns at T_win = 400 ns", $realtime - opened));
    check(dut.state == ST_LOCKED, "window rewrite: still locked");
  endtask

  // FLAG rising in the last 5 ns of a window still ends LOCKED: the window is judged on its last sample.
  task automatic late_flag();
    logic reached;
    warm_lock("late flag", reached);
    wait (dut.window == dut.window_last);
    @(negedge clk);
    force dut.flag = 1'b1;
    @(posedge ld_rst);
    #1;
    release dut.flag;
    cycles(4);
    check(dut.state == ST_FLL, "late flag: a FLAG in the window's last cycle leaves LOCKED");
  endtask

  // An override written during the search ends it: FLL on the override code, and lock there.
  task automatic override_in_search();
    logic reached;
    power_up();
    write(ADDR_CTRL, control(1'b0, 1'b0, 3'd0));
    wait_state(ST_SEARCH, LOCK_LIMIT_NS, reached);
    cycles(50);
    write(ADDR_CTRL, control(1'b0, 1'b1, 3'(warm_band)));
    cycles(2);
    check(dut.state == ST_FLL && bank == 3'(warm_band), "override in search: FLL on the override code");
    expect_relock("override in search", 1'b1);
  endtask

  // Clearing enable mid-count aborts the meter; the next start takes fresh counts only.
  task automatic meter_abort();
    logic reached;
    power_up();
    write(ADDR_CTRL, control(1'b0, 1'b0, 3'd0));
    wait (cnt_en);
    cycles(60);
    write(ADDR_CTRL, 8'h00);
    cycles(2);
    check(dut.meter.phase == 2'd0 && !cnt_en, "meter abort: idle and CNT_EN low two edges after enable falls");
    lock_at_ns = -1.0;
    write(ADDR_CTRL, control(1'b0, 1'b0, 3'd0));
    expect_relock("meter abort", 1'b1);
  endtask

  // REF_LOST pulses of 25 ns with the clock running, at a set phase after a CLK edge, once in every state
  // of a cold start and of a warm start. Each state must hold (LOCKED and WARM restart) and end legal.
  real phase_ns;

  task automatic pulse_in(input state_t during, input int into);
    logic reached;
    state_t interrupted;
    wait_state(during, LOCK_LIMIT_NS, reached);
    check(reached, $sformatf("pulse in %s: state reached", during.name()));
    if (!reached) return;
    repeat (into) @(posedge clk);
    @(posedge clk);
    #(phase_ns);
    interrupted = dut.state;
    injected = 1'b1;
    #25;
    injected = 1'b0;
    cycles(5);
    if (interrupted == ST_LOCKED) check(dut.state == ST_FLL, "pulse in LOCKED: back to FLL");
    else if (interrupted == ST_WARM) check(dut.state == ST_WARM && dut.window < 4, "pulse in WARM: window restarts");
    else check(dut.state == interrupted, $sformatf("pulse in %s: state held, now %s", interrupted.name(), dut.state.name()));
  endtask

  task automatic phase_sweep();
    logic reached;
    power_up();
    write(ADDR_CTRL, control(1'b0, 1'b0, 3'd0));
    pulse_in(ST_LDO, 10);
    pulse_in(ST_BIAS, 50);
    pulse_in(ST_SEARCH, 80);
    pulse_in(ST_FLL, 100);
    pulse_in(ST_CENTRE, 0);
    pulse_in(ST_HANDOVER, 1);
    pulse_in(ST_CHECK, 100);
    pulse_in(ST_LOCKED, 50);
    lock_at_ns = -1.0;
    wait_state(ST_LOCKED, LOCK_LIMIT_NS, reached);
    check(reached, "phase sweep: cold start locks after its pulses");
    if (reached) expect_locked("phase sweep cold", 1'b1);
    write(ADDR_CTRL, 8'h00);
    warm_start(3'(warm_band), preset_vi);
    pulse_in(ST_WARM, 40);
    lock_at_ns = -1.0;
    wait_state(ST_LOCKED, LOCK_LIMIT_NS, reached);
    check(reached, "phase sweep: warm start locks after its pulse");
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "bench: no +case=NAME");
    if (!$value$plusargs("preset_vi=%f", preset_vi)) preset_vi = 1.25;
    if (!$value$plusargs("warm_band=%d", warm_band)) warm_band = 3;
    if (!$value$plusargs("phase_ns=%f", phase_ns)) phase_ns = 0.0;
    if (!$value$plusargs("override=%d", warm_override)) warm_override = 1'b0;
    if ($test$plusargs("detector=stuck_low")) detector = STUCK_LOW;
    else if ($test$plusargs("detector=stuck_high")) detector = STUCK_HIGH;
    else if ($test$plusargs("detector=glitch")) detector = GLITCH;
    else if ($test$plusargs("detector=chatter")) detector = CHATTER;
    if ($value$plusargs("trim_field=%d", trim_field)) ;
    if (case_name == "cold" || case_name == "grid") cold();
    else if (case_name == "bent") bent();
    else if (case_name == "window_in_search") window_in_count(ST_SEARCH);
    else if (case_name == "window_in_check") window_in_count(ST_CHECK);
    else if (case_name == "warm") warm();
    else if (case_name == "relock") relock();
    else if (case_name == "loss_bias") reference_loss(ST_BIAS, 40);
    else if (case_name == "loss_search") reference_loss(ST_SEARCH, 60);
    else if (case_name == "loss_fll") reference_loss(ST_FLL, 20);
    else if (case_name == "loss_locked") reference_loss(ST_LOCKED, 100);
    else if (case_name == "harmonic") harmonic();
    else if (case_name == "harmonic_retries") harmonic_retries();
    else if (case_name == "drift") drift(150e6, 1);
    else if (case_name == "recentre") recentre();
    else if (case_name == "drift_far") drift(350e6, 3);
    else if (case_name == "cal_fail") expect_failure("calibration fails", control(1'b0, 1'b0, 3'd0));
    else if (case_name == "pg_timeout") expect_failure("PG time-out", control(1'b0, 1'b0, 3'd0));
    else if (case_name == "override_miss") expect_failure("override off 6.4 GHz", control(1'b0, 1'b1, 3'(warm_band)));
    else if (case_name == "illegal") illegal();
    else if (case_name == "bad_writes") bad_writes();
    else if (case_name == "window_rewrite") window_rewrite();
    else if (case_name == "late_flag") late_flag();
    else if (case_name == "meter_abort") meter_abort();
    else if (case_name == "override_in_search") override_in_search();
    else if (case_name == "phase_sweep") phase_sweep();
    else if (case_name == "detector") faulty_detector();
    else $fatal(1, "bench: unknown case %s", case_name);
    $display("lock_off_mhz = %.3f", off_mhz);
    $display("case %s failures = %0d", case_name, failures);
    $finish;
  end

endmodule
