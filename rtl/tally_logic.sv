// Sequencer, lock windows and registers of tally-lock, clocked at REF/2.
`timescale 1ns / 1ps

module tally_logic
  import tally_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pg,
  input  logic       flag,
  input  logic       lo,
  input  logic       hi,
  input  logic       ref_lost,
  input  logic       cnt_clk,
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
  logic   pg_s, flag_s, lo_s, hi_s;
  logic   hold;
  logic   [7:0] ctrl, win;
  logic   enable, warm, override;
  state_t state, state_next;
  logic   [8:0] timer;
  drive_t drive;
  logic   locked_q;
  logic   wrong_harmonic, cal_fail, ref_seen;
  logic   [2:0] bank_code;
  logic   [8:0] window, window_last;
  logic   window_end, drift, outside;
  logic   meter_start;
  /* verilator lint_off UNUSEDSIGNAL */
  logic   meter_done;          // bank count ready
  logic   [11:0] count_value;  // CNT_CLK edges over W
  /* verilator lint_on UNUSEDSIGNAL */
  logic   [7:0] status;

  // RESET AND INPUT CROSSINGS
  tally_reset reset_sync (.clk, .rst_n, .rst_sync_n(rst_l));

  tally_sync pg_sync   (.clk, .rst_n(rst_l), .d(pg),   .q(pg_s));
  tally_sync flag_sync (.clk, .rst_n(rst_l), .d(flag), .q(flag_s));
  tally_sync lo_sync   (.clk, .rst_n(rst_l), .d(lo),   .q(lo_s));
  tally_sync hi_sync   (.clk, .rst_n(rst_l), .d(hi),   .q(hi_s));

  tally_hold ref_hold (.clk, .set(ref_lost), .hold);

  // REGISTERS
  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) begin
      ctrl <= CTRL_RESET;
      win <= WIN_RESET;
    end else if (rg_we) begin
      case (rg_addr)
        ADDR_CTRL: ctrl <= rg_wdata;
        ADDR_WIN:  win <= rg_wdata;
        default: ;
      endcase
    end

  assign enable = ctrl[CTRL_ENABLE];
  assign warm = ctrl[CTRL_WARM];
  assign override = ctrl[CTRL_OVERRIDE];
  assign trim = ctrl[7:6];

  assign status = {state, ref_seen, pg_s, cal_fail, wrong_harmonic};

  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) rg_rdata <= '0;
    else
      case (rg_addr)
        ADDR_CTRL:   rg_rdata <= ctrl;
        ADDR_WIN:    rg_rdata <= win;
        ADDR_STATUS: rg_rdata <= status;
        ADDR_BANK:   rg_rdata <= {5'd0, bank_code};
      endcase

  // SEQUENCER
  always_comb begin
    state_next = state;
    case (state)
      ST_RESET:
        if (enable) state_next = ST_LDO;
      ST_LDO:
        if (pg_s && warm && override) state_next = ST_LOCKED;
        else if (pg_s) state_next = ST_BIAS;
      ST_BIAS:
        if (timer == 9'(BIAS_CYCLES - 1)) state_next = ST_SEARCH;
      ST_LOCKED:
        if (hold || (window_end && flag_s)) state_next = ST_FLL;
        else if (window_end && outside) state_next = ST_CENTRE;
      default: ;  // acquisition states hold
    endcase

    // The clock comes back with the hold still set, so a step never advances on a stale input.
    if (hold && state != ST_LOCKED) state_next = state;
    if (!enable) state_next = ST_RESET;
  end

  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) begin
      state <= ST_RESET;
      timer <= '0;
      drive <= '0;
      locked_q <= 1'b0;
    end else begin
      state <= state_next;
      timer <= (state_next != state) ? '0 : timer + 9'(timer != '1);
      drive <= drive_of(state_next);
      locked_q <= (state_next == ST_LOCKED);
    end

  // STATUS FLAGS
  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) begin
      wrong_harmonic <= 1'b0;
      cal_fail <= 1'b0;
      ref_seen <= 1'b0;
    end else begin
      if (state == ST_RESET) begin
        wrong_harmonic <= 1'b0;
        cal_fail <= 1'b0;
      end else if (state == ST_LDO && !pg_s && timer == 9'(LDO_TIMEOUT - 1)) begin
        cal_fail <= 1'b1;
      end
      ref_seen <= hold
                | (ref_seen & ~(rg_we && rg_addr == ADDR_STATUS && rg_wdata[STATUS_REF_LOST]));
    end

  // BANK CODE
  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) bank_code <= BANK_RESET;
    else if (override) bank_code <= ctrl[5:3];
    else if (state == ST_RESET) bank_code <= BANK_RESET;

  // LOCK DETECTOR WINDOWS
  assign window_last = 9'(win[4:0]) * 9'(WINDOW_UNIT) + 9'(WINDOW_UNIT - 1);
  assign window_end = (state == ST_LOCKED) && (window == window_last);
  assign outside = drift && (lo_s || hi_s);

  always_ff @(posedge clk or negedge rst_l)
    if (!rst_l) begin
      window <= '0;
      ld_rst <= 1'b1;
      drift <= 1'b1;
    end else if (state != ST_LOCKED) begin
      window <= '0;
      ld_rst <= 1'b1;
      drift <= 1'b1;
    end else begin
      window <= window_end ? '0 : window + 1'b1;
      ld_rst <= window_end;
      drift <= window_end ? 1'b1 : outside;
    end

  // BANK COUNT
  assign meter_start = (state == ST_BIAS) && (state_next == ST_SEARCH);

  tally_meter meter (
    .clk,
    .rst_n(rst_l),
    .start(meter_start),
    .w_code(win[7:5]),
    .cnt_clk,
    .done(meter_done),
    .value(count_value)
  );

  // OUTPUTS
  assign en_ss  = drive.en_ss & ~hold;
  assign en_fll = drive.en_fll & ~hold;
  assign pfd_en = drive.pfd_en & ~hold;
  assign cnt_en = drive.cnt_en & ~hold;
  assign byp    = drive.byp;
  assign pre    = drive.pre;
  assign en_h   = drive.en_h;
  assign vim_en = drive.vim_en;
  assign lock   = locked_q & ~hold;
  assign bank   = bank_code;

endmodule
