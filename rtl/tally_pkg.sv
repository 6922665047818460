// States, register map, timing and output decode of the tally-lock logic.
`timescale 1ns / 1ps

package tally_pkg;

  // Codes 12 to 15 are illegal and return the sequencer to RESET.
  typedef enum logic [3:0] {
    ST_RESET    = 4'd0,
    ST_LDO      = 4'd1,
    ST_BIAS     = 4'd2,
    ST_SEARCH   = 4'd3,
    ST_FLL      = 4'd4,
    ST_CENTRE   = 4'd5,
    ST_HANDOVER = 4'd6,
    ST_CHECK    = 4'd7,
    ST_LOCKED   = 4'd8,
    ST_WARM     = 4'd9,
    ST_FAIL     = 4'd10,
    ST_PRESET   = 4'd11
  } state_t;

  // REGISTER MAP
  localparam logic [1:0] ADDR_CTRL   = 2'd0;
  localparam logic [1:0] ADDR_WIN    = 2'd1;
  localparam logic [1:0] ADDR_STATUS = 2'd2;
  localparam logic [1:0] ADDR_BANK   = 2'd3;

  localparam logic [7:0] CTRL_RESET = 8'h00;
  localparam logic [1:0] TRIM_OPERATING = 2'd1;  // pump trim at a trim field of 0
  localparam logic [7:0] WIN_RESET  = {3'd3, 5'd16};  // W = 128 cycles, T_win = 1.7 us

  localparam int CTRL_ENABLE   = 0;
  localparam int CTRL_WARM     = 1;
  localparam int CTRL_OVERRIDE = 2;
  localparam int STATUS_REF_LOST = 3;

  // SEQUENCER TIMING (cycles of 10 ns)
  localparam int LDO_TIMEOUT     = 500;  // 5 us
  localparam int BIAS_CYCLES     = 100;  // 1 us
  localparam int FLL_CYCLES      = 500;  // 5 us, FLL's time-out
  localparam int FLL_QUIET       = 50;   // 0.5 us without a CMP toggle: the tank within about 1 MHz of a harmonic
  localparam int CENTRE_CYCLES   = 4;    // vimon through its synchroniser
  localparam int PRESET_CYCLES   = 120;  // 1.2 us, VI from a rail to within 10 mV of mid-window at ss
  localparam int HANDOVER_CYCLES = 30;   // 0.3 us for VI and VC to meet
  localparam int SETTLE_CYCLES   = 10;   // 0.1 us, against 13 ns for a bank step to settle within 0.3 MHz at ss

  // PRE brings VC and VI to mid-window with a time constant of 0.33 to 0.55 us, and from VREG, where they float at
  // power-up, slower still at first. The first count of a search waits until they are some 50 mV from it at ss.
  localparam int FIRST_SETTLE_CYCLES = 200;  // 2 us, 3 us of PRE after BIAS
  localparam int WINDOW_UNIT     = 10;   // T_win step, 100 ns
  localparam int RETRIES         = 2;

  // A hold raised in the last counting cycle reaches the synchronised hold within three edges, so the
  // read-out waits four and an interrupted count is always aborted before it is taken.
  localparam int STOP_CYCLES     = 4;

  localparam logic [2:0] BANK_RESET = 3'd4;  // first step of the binary search

  // COUNT TARGETS
  // 6.4 GHz counts 8 W = 128 << w. The 31st and 33rd harmonics lie W/4, 32 counts at w = 3, either side, and CHECK
  // passes an eighth of that (25 MHz), but never less than one count either side of the target, the count's
  // resolution.
  function automatic logic [15:0] count_target(logic [2:0] w);
    return 16'd128 << w;
  endfunction

  function automatic logic [15:0] count_tolerance(logic [2:0] w);
    return (w < 3'd3) ? 16'd2 : 16'd4 << (w - 3'd3);
  endfunction

  typedef struct packed {
    logic en_ss;
    logic en_fll;
    logic byp;
    logic pre;
    logic en_h;
    logic cnt_en;
    logic pfd_en;
    logic vim_en;
  } drive_t;

  // Analog controls in each state, before the REF_LOST gating. CNT_EN here runs the chain into the PFD in FLL;
  // in SEARCH and CHECK the meter drives it.
  function automatic drive_t drive_of(state_t state);
    drive_t drive;
    drive = '0;
    case (state)
      // PRE holds VC and VI at mid-window from reset on. A fast VREG ramp still carries them up with it, but an
      // enable that comes some microseconds after VREG finds them at mid-window.
      ST_RESET, ST_LDO, ST_BIAS: drive.pre = 1'b1;
      ST_SEARCH: begin
        drive.pre = 1'b1;
        drive.en_h = 1'b1;
      end
      ST_FLL: begin
        drive.en_fll = 1'b1;
        drive.en_h = 1'b1;
        drive.cnt_en = 1'b1;
        drive.pfd_en = 1'b1;
        drive.vim_en = 1'b1;
      end
      ST_PRESET: begin
        drive.pre = 1'b1;
        drive.en_h = 1'b1;
      end
      ST_CENTRE, ST_HANDOVER: begin
        drive.en_h = 1'b1;
        drive.vim_en = 1'b1;
      end
      ST_CHECK: begin
        drive.en_ss = 1'b1;
        drive.byp = 1'b1;
        drive.en_h = 1'b1;
        drive.vim_en = 1'b1;
      end
      ST_LOCKED, ST_WARM: begin
        drive.en_ss = 1'b1;
        drive.byp = 1'b1;
        drive.vim_en = 1'b1;
      end
      default: drive = '0;
    endcase
    return drive;
  endfunction

endpackage
