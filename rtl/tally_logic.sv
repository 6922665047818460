// Sequencer, bank search, lock windows and registers of tally-lock, clocked at REF/2.
`timescale 1ns / 1ps

module tally_logic
  import tally_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pg,
  input  logic       flag,
  input  logic       cmp,
  input  logic       lo,
  input  logic       hi,
  input  logic       ref_lost,
  input  logic       cnt_clk,
  input  logic       div_q0,
  input  logic       div_q1,
  input  logic [1:0] rg_addr,
  input  logic [7:0] rg_wdata,
  input  logic       rg_we,
  output logic       en_ss,
  output logic       en_fll,
  output logic       byp,
  output logic       pre,
  output logic       en_h,
  output logic [2:0] bank,
  output logic [1:0] trim,
  output logic       ld_rst,
  output logic       cnt_en,
  output logic       pfd_en,
  output logic       vim_en,
  output logic       lock,
  output logic [7:0] rg_rdata
);

  logic   rst_l;
  logic   pg_s, flag_s, cmp_s, lo_s, hi_s;
  logic   hold, hold_s, hold_any;
  logic   [7:0] ctrl, win;
  logic   enable, warm, override;
  state_t state, state_next;
  logic   [9:0] timer;
  drive_t drive;
  logic   locked_q;
  logic   wrong_harmonic, cal_fail, ref_seen, lock_lost, cmp_silent;
  logic   [7:0] status, bank_status;
  logic   [2:0] bank_code;
  logic   [1:0] centre_tries, check_tries;
  logic   calibrating;
  logic   [2:0] w_cal, w_count;

  logic   cmp_last, toggled, from_mid;
  logic   [7:0] quiet, outside, since_rail;
  logic   [9:0] fll_time;
  logic   settled, railed, timed_out, rail_exit, rail_timeout, rail_low, fll_start;
  logic   stepping, step_low;

  logic   counted, clean, wrong_count, harmonic_miss, check_failed, check_passed;
  logic   cmp_quiet, check_ready, check_stale;
  logic   [2:0] held_windows;
  logic   lock_held, early_loss;

  logic   [8:0] window, window_last;
  logic   window_end, drift, drifted;
  logic   [1:0] judge_pipe;
  logic   judge, armed, flag_seen;

  logic   meter_request, meter_abort, meter_done, meter_cnt_en, measured, first_count;
  logic   [15:0] count, target, tolerance, distance;
  logic   faster, on_harmonic, other_harmonic;

  logic   [1:0] search_bit;
  logic   search_last, search_extra;
  logic   [2:0] kept_code, below_code, trial_kept;
  logic   [15:0] kept_distance, below_distance;
  logic   kept_valid, below_valid;

  // RESET AND INPUT CROSSINGS
  tally_reset reset_sync (.clk, .rst_n, .rst_sync_n(rst_l));

  tally_sync pg_sync   (.clk, .rst_n(rst_l), .d(pg),   .q(pg_s));
  tally_sync flag_sync (.clk, .rst_n(rst_l), .d(flag), .q(flag_s));
  tally_sync cmp_sync  (.clk, .rst_n(rst_l), .d(cmp),  .q(cmp_s));
  tally_sync lo_sync   (.clk, .rst_n(rst_l), .d(lo),   .q(lo_s));
  tally_sync hi_sync   (.clk, .rst_n(rst_l), .d(hi),   .q(hi_s));

  // The raw hold is set without a clock and gates the outputs at once; every flop uses hold_s.
  tally_hold ref_hold (.clk, .rst_n(rst_l), .set(ref_lost), .hold);
  tally_sync hold_sync (.clk, .rst_n(rst_l), .d(hold), .q(hold_s));
  assign hold_any = hold | hold_s;

  // REGISTERS
  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) begin
      ctrl <= CTRL_RESET;
      win <= WIN_RESET;
    end else if (rg_we) begin
      case (rg_addr)
        ADDR_CTRL: ctrl <= rg_wdata;
        ADDR_WIN:  win <= rg_wdata;
        default: ;  // STATUS and BANK hold status bits, write-1-to-clear below
      endcase
    end

  assign enable = ctrl[CTRL_ENABLE];
  assign warm = ctrl[CTRL_WARM];
  assign override = ctrl[CTRL_OVERRIDE];

  // The trim field is an offset from the operating code, so that CTRL's reset value and a write of zero both run
  // the pump at its operating trim.
  assign trim = ctrl[7:6] + TRIM_OPERATING;

  assign status = {state, ref_seen, pg_s, cal_fail, wrong_harmonic};

  always_comb begin
    bank_status = {5'd0, bank_code};
    bank_status[BANK_LOCK_LOST] = lock_lost;
    bank_status[BANK_CMP_SILENT] = cmp_silent;
  end

  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) rg_rdata <= '0;
    else
      case (rg_addr)
        ADDR_CTRL:   rg_rdata <= ctrl;
        ADDR_WIN:    rg_rdata <= win;
        ADDR_STATUS: rg_rdata <= status;
        ADDR_BANK:   rg_rdata <= bank_status;
      endcase

  // CALIBRATION WINDOW CODE
  // W is latched for the whole calibration, SEARCH through CHECK, so that no two counts that are compared, and no
  // count and its target, are taken over different windows; a WIN write takes effect at the next calibration.
  assign calibrating = (state == ST_SEARCH || state == ST_FLL || state == ST_CENTRE || state == ST_PRESET
                        || state == ST_HANDOVER || state == ST_CHECK);

  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) w_cal <= WIN_RESET[7:5];
    else if (!calibrating) w_cal <= win[7:5];

  // COUNT
  // The search counts over a shorter window than CHECK; both are taken from the latched W.
  assign w_count = (state == ST_SEARCH) ? search_code(w_cal) : w_cal;
  assign meter_request = (state == ST_SEARCH || state == ST_CHECK) && !hold_s;
  assign meter_abort = !meter_request;
  assign first_count = (state == ST_SEARCH) && (search_bit == 2'd2) && !search_extra;
  assign measured = meter_done && !hold_s;

  tally_meter meter (
    .clk,
    .rst_n(rst_l),
    .request(meter_request),
    .first(first_count),
    .abort(meter_abort),
    .w_code(w_count),
    .cnt_clk,
    .div_q0,
    .div_q1,
    .cnt_en(meter_cnt_en),
    .done(meter_done),
    .value(count)
  );

  assign target = count_target(w_count);
  assign tolerance = count_tolerance(w_count);
  assign faster = count >= target;
  assign distance = faster ? count - target : target - count;
  assign on_harmonic = distance <= tolerance;
  assign other_harmonic = distance >= harmonic_distance(w_count);

  // BINARY SEARCH
  // Each step keeps its bit when the band is still at or above 6.4 GHz (a set bit lowers the frequency), so
  // the last kept step and the last dropped one are the two bands that bracket 6.4 GHz. Only when every step
  // was too slow has band 0 not been counted, and an extra step counts it.
  assign search_last = (search_bit == 2'd0);
  assign trial_kept = faster ? bank_code : kept_code;

  // FLL'S END
  // The helper loop locks the tank's phase to the reference. While it still pulls, the lock detector's CMP toggles
  // at the beat of the tank against the nearest harmonic. FLL ends once CMP has toggled and then stayed quiet for
  // FLL_QUIET. A CMP that never toggles in a run leaves FLL to its time-out, because a quiet CMP then says nothing
  // about the tank. A run that starts from mid-window after the code is set (from SEARCH, BIAS or PRESET) always
  // sees a beat, so one without a toggle sets cmp_silent; after a reference loss or a failed CHECK the tank can
  // already be locked.
  function automatic logic [7:0] held_for(logic [7:0] cycles, logic holds);
    return holds ? cycles + 8'(cycles != '1) : '0;
  endfunction

  // A run starts on entry from any state but CENTRE, which returns to FLL when a rail did not hold.
  assign fll_start = (state_next == ST_FLL) && (state != ST_FLL) && (state != ST_CENTRE);

  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) begin
      cmp_last <= 1'b0;
      toggled <= 1'b0;
      from_mid <= 1'b0;
      quiet <= '0;
      outside <= '0;
      since_rail <= '1;
      rail_low <= 1'b0;
      fll_time <= '0;
    end else begin
      cmp_last <= cmp_s;
      if (fll_start) from_mid <= (state == ST_SEARCH || state == ST_BIAS || state == ST_PRESET);
      if (fll_start) toggled <= 1'b0;
      else if (state == ST_FLL && !hold_s && cmp_s != cmp_last) toggled <= 1'b1;
      quiet <= held_for(quiet, (state == ST_FLL || state == ST_CHECK) && !hold_s && cmp_s == cmp_last);
      outside <= held_for(outside, state == ST_FLL && !hold_s && (lo_s || hi_s));
      if (fll_start) since_rail <= '1;
      else if (state == ST_FLL && !hold_s && (lo_s || hi_s)) begin
        since_rail <= '0;
        rail_low <= lo_s;
      end else if (state == ST_FLL) since_rail <= held_for(since_rail, 1'b1);
      if (fll_start || (state == ST_FLL && hold_s)) fll_time <= '0;
      else if (state == ST_FLL) fll_time <= fll_time + 10'(fll_time != '1);
    end

  assign settled = toggled && (quiet >= 8'(FLL_QUIET - 1));
  assign timed_out = (fll_time >= 10'(FLL_CYCLES - 1));

  // During FLL, VI carries the helper pump's I R_Z offset (up to some 0.6 V) on top of VC, so LO or HI there can
  // come from a band that does reach 6.4 GHz. FLL leaves on LO or HI held for FLL_RAIL, and CENTRE judges the rail
  // again with the helper off: a rail that has gone returns to FLL, which keeps its run time.
  assign railed = (outside >= 8'(FLL_RAIL - 1));

  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) begin
      rail_exit <= 1'b0;
      rail_timeout <= 1'b0;
    end else if (state == ST_FLL && state_next == ST_CENTRE) begin
      rail_exit <= railed && !settled && !timed_out;
      rail_timeout <= timed_out && !settled && toggled && (since_rail < 8'(FLL_RAIL_RECENT));
    end else if (state != ST_CENTRE) begin
      rail_exit <= 1'b0;
      rail_timeout <= 1'b0;
    end

  // CENTRE steps on a rail that holds with the pump off, or, without override, on a time-out next to a rail, towards
  // the side that VI was last seen past.
  assign stepping = lo_s || hi_s || (rail_timeout && !override);
  assign step_low = (lo_s || hi_s) ? lo_s : rail_low;

  // CHECK
  // CHECK passes on a count on the 32nd harmonic and a lock window without FLAG, which run side by side; a FLAG at
  // any time fails it, and so does a count off the target. Only a count nearer another harmonic is a wrong harmonic.
  // CHECK also waits for CMP to be quiet for CHECK_QUIET while the loop pulls in. With the count and a clean window
  // in and CMP still not quiet after CHECK_PATIENCE, the tank still beats and CHECK fails.
  assign wrong_count = measured && !on_harmonic;
  assign harmonic_miss = wrong_count && other_harmonic;
  assign cmp_quiet = (quiet >= 8'(CHECK_QUIET - 1));
  assign check_ready = (counted || measured) && (clean || (judge && !flag_s));
  assign check_stale = counted && clean && !cmp_quiet && (timer >= 10'(CHECK_PATIENCE - 1));
  assign check_failed = wrong_count || flag_seen || check_stale;
  assign check_passed = check_ready && cmp_quiet;

  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) begin
      counted <= 1'b0;
      clean <= 1'b0;
    end else if (state != ST_CHECK || hold_s) begin
      counted <= 1'b0;
      clean <= 1'b0;
    end else begin
      if (measured && on_harmonic) counted <= 1'b1;
      if (judge && !flag_s) clean <= 1'b1;
    end

  // SEQUENCER
  always_comb begin
    state_next = state;
    case (state)
      ST_RESET:
        if (enable) state_next = ST_LDO;
      ST_LDO:
        if (pg_s && warm) state_next = ST_WARM;
        else if (pg_s) state_next = ST_BIAS;
        else if (timer >= 10'(LDO_TIMEOUT - 1)) state_next = ST_FAIL;
      ST_BIAS:
        if (timer >= 10'(BIAS_CYCLES - 1)) begin
          if (override) state_next = ST_FLL;
          else state_next = ST_SEARCH;
        end
      ST_SEARCH:
        if (override) state_next = ST_FLL;
        else if (measured && (search_extra || (search_last && (kept_valid || faster)))) state_next = ST_FLL;
      ST_FLL:
        if (settled || railed || timed_out) state_next = ST_CENTRE;
      // A time-out next to a rail steps at once, since the judgement after CENTRE_CYCLES would not change it.
      ST_CENTRE:
        if (timer >= 10'(CENTRE_CYCLES - 1) || (rail_timeout && !override)) begin
          if (!(lo_s || hi_s) && rail_exit) state_next = ST_FLL;
          else if (!stepping) state_next = ST_HANDOVER;
          else if (override || centre_tries >= 2'(RETRIES) || (step_low && bank_code == 3'd7)
                   || (!step_low && bank_code == 3'd0)) state_next = ST_FAIL;
          else state_next = ST_PRESET;
        end
      // After a step of the code VI sits at the rail it ran to, and from there the helper loop would slew most of
      // the window; PRE takes it back to mid-window first.
      ST_PRESET:
        if (timer >= 10'(PRESET_CYCLES - 1)) state_next = ST_FLL;
      ST_HANDOVER:
        if (timer >= 10'(HANDOVER_CYCLES - 1)) state_next = ST_CHECK;
      // A wrong harmonic starts again from SEARCH, so a warm start's preset band on the wrong harmonic falls back to
      // the cold path; with override set the band stays and FLL runs on it. A FLAG, or a count off the target but
      // on the 32nd harmonic, means the loop has not taken over, and FLL runs again on the band in use.
      ST_CHECK:
        if (check_failed) begin
          if (check_tries >= 2'(RETRIES)) state_next = ST_FAIL;
          else if (override || !harmonic_miss) state_next = ST_FLL;
          else state_next = ST_SEARCH;
        end else if (check_passed) state_next = ST_LOCKED;
      // A FLAG before LOCKED has held for HELD_WINDOWS counts as a failed CHECK, so a detector that flags in every
      // window ends in FAIL.
      ST_LOCKED:
        if (hold_s) state_next = ST_FLL;
        else if (early_loss && check_tries >= 2'(RETRIES)) state_next = ST_FAIL;
        else if (flag_seen) state_next = ST_FLL;
        else if (judge && drifted) state_next = ST_CENTRE;
      ST_WARM:
        if (flag_seen) state_next = ST_FLL;
        else if (judge) state_next = ST_CHECK;
      ST_FAIL: ;
      default: state_next = ST_RESET;
    endcase

    // The interrupted step is redone, LOCKED aside, so nothing advances on a count or a time taken without REF.
    if (hold_s && state != ST_LOCKED && state <= ST_PRESET) state_next = state;
    if (!enable) state_next = ST_RESET;
  end

  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) begin
      state <= ST_RESET;
      timer <= '0;
      drive <= drive_of(ST_RESET);
      locked_q <= 1'b0;
    end else begin
      state <= state_next;
      timer <= (state_next != state || hold_s) ? '0 : timer + 10'(timer != '1);
      drive <= drive_of(state_next);
      locked_q <= (state_next == ST_LOCKED);
    end

  // LOCK HELD
  // The windows judged in LOCKED without FLAG, up to HELD_WINDOWS.
  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) held_windows <= '0;
    else if (state != ST_LOCKED || hold_s) held_windows <= '0;
    else if (judge && !flag_s && !lock_held) held_windows <= held_windows + 1'b1;

  assign lock_held = (held_windows >= 3'(HELD_WINDOWS));
  assign early_loss = (state == ST_LOCKED) && !hold_s && flag_seen && !lock_held;

  // STATUS FLAGS AND RETRIES
  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) begin
      wrong_harmonic <= 1'b0;
      cal_fail <= 1'b0;
      cmp_silent <= 1'b0;
      ref_seen <= 1'b0;
      lock_lost <= 1'b0;
      centre_tries <= '0;
      check_tries <= '0;
    end else begin
      if (state == ST_RESET) begin
        wrong_harmonic <= 1'b0;
        cal_fail <= 1'b0;
        cmp_silent <= 1'b0;
      end else begin
        if (state == ST_CHECK && harmonic_miss) wrong_harmonic <= 1'b1;
        if (state_next == ST_FAIL) cal_fail <= 1'b1;
        if (state == ST_FLL && state_next == ST_CENTRE && !toggled && from_mid) cmp_silent <= 1'b1;
      end
      if (state == ST_RESET || lock_held) begin
        centre_tries <= '0;
        check_tries <= '0;
      end else begin
        if (state == ST_CENTRE && state_next == ST_PRESET) centre_tries <= centre_tries + 1'b1;
        if (((state == ST_CHECK && check_failed) || early_loss) && state_next != ST_FAIL)
          check_tries <= check_tries + 1'b1;
      end
      ref_seen <= hold_s
                | (ref_seen & ~(rg_we && rg_addr == ADDR_STATUS && rg_wdata[STATUS_REF_LOST]));
      lock_lost <= (state == ST_LOCKED && state_next != ST_LOCKED && enable)
                 | (lock_lost & ~(rg_we && rg_addr == ADDR_BANK && rg_wdata[BANK_LOCK_LOST]));
    end

  // BANK CODE
  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) begin
      bank_code <= BANK_RESET;
      search_bit <= 2'd2;
      search_extra <= 1'b0;
      kept_code <= '0;
      below_code <= '0;
      kept_distance <= '0;
      below_distance <= '0;
      kept_valid <= 1'b0;
      below_valid <= 1'b0;
    end else if (override) begin
      bank_code <= ctrl[5:3];
    end else if (state == ST_RESET || state == ST_LDO) begin
      // a warm start's code is a preset, on BANK from the write on, so the band settles before the loop closes
      bank_code <= warm ? ctrl[5:3] : BANK_RESET;
    end else if (state != ST_SEARCH && state_next == ST_SEARCH) begin
      bank_code <= BANK_RESET;
      search_bit <= 2'd2;
      search_extra <= 1'b0;
      kept_code <= '0;
      kept_valid <= 1'b0;
      below_valid <= 1'b0;
    end else if (state == ST_SEARCH && measured) begin
      if (search_extra) begin
        bank_code <= (distance <= below_distance) ? 3'd0 : below_code;
      end else begin
        if (faster) begin
          kept_code <= bank_code;
          kept_distance <= distance;
          kept_valid <= 1'b1;
        end else begin
          below_code <= bank_code;
          below_distance <= distance;
          below_valid <= 1'b1;
        end
        if (!search_last) begin
          bank_code <= trial_kept | (3'd1 << (search_bit - 2'd1));
          search_bit <= search_bit - 2'd1;
        end else if (!kept_valid && !faster) begin
          bank_code <= 3'd0;
          search_extra <= 1'b1;
        end else if (faster) begin
          bank_code <= (below_valid && below_distance < distance) ? below_code : bank_code;
        end else begin
          bank_code <= (distance < kept_distance) ? bank_code : kept_code;
        end
      end
    end else if (state == ST_CENTRE && state_next == ST_PRESET) begin
      // VI at the low end means the band is too fast at mid-window: one band down in frequency
      bank_code <= step_low ? bank_code + 3'd1 : bank_code - 3'd1;
    end

  // LOCK DETECTOR WINDOWS
  // In CHECK, LOCKED and WARM, LD_RST is high for one cycle and the detector counts for exactly T_win. A window is
  // judged two cycles after its end, when the synchronisers show the samples taken there; FLAG saturates, so the
  // states leave on it whenever it shows.
  assign window_last = 9'(win[4:0]) * 9'(WINDOW_UNIT) + 9'(WINDOW_UNIT);
  assign window_end = (window >= window_last);
  assign judge = judge_pipe[1];
  assign drifted = drift & (lo_s | hi_s);

  // FLAG's synchroniser still holds the samples taken before the first window of a stretch of windows, so FLAG acts
  // from the window's third cycle on.
  assign flag_seen = flag_s & armed;

  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) begin
      window <= '0;
      ld_rst <= 1'b1;
      drift <= 1'b1;
      judge_pipe <= '0;
      armed <= 1'b0;
    end else if ((state != ST_LOCKED && state != ST_WARM && state != ST_CHECK) || hold_s) begin
      window <= '0;
      ld_rst <= 1'b1;
      drift <= 1'b1;
      judge_pipe <= '0;
      armed <= 1'b0;
    end else begin
      window <= window_end ? '0 : window + 1'b1;
      ld_rst <= window_end;
      judge_pipe <= {judge_pipe[0], window_end};
      drift <= judge ? (lo_s | hi_s) : drifted;
      armed <= armed | (window >= 9'd2);
    end

  // OUTPUTS
  assign en_ss  = drive.en_ss & ~hold_any;
  assign en_fll = drive.en_fll & ~hold_any;
  assign pfd_en = drive.pfd_en & ~hold_any;
  assign cnt_en = (drive.cnt_en | meter_cnt_en) & ~hold_any;
  assign byp    = drive.byp;
  assign pre    = drive.pre;
  assign en_h   = drive.en_h;
  assign vim_en = drive.vim_en;
  assign lock   = locked_q & ~hold_any;
  assign bank   = bank_code;

endmodule
