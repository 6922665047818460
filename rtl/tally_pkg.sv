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
  localparam int BANK_LOCK_LOST  = 3;
  localparam int BANK_CMP_SILENT = 4;

  // SEQUENCER TIMING (cycles of 10 ns)
  localparam int LDO_TIMEOUT     = 1000; // 10 us, over twice the slowest start to PG from the input's rise
  localparam int BIAS_CYCLES     = 100;  // 1 us
  localparam int SETTLE_CYCLES   = 10;   // 0.1 us, against 13 ns for a bank step to settle within 0.3 MHz at ss

  // PRE brings VC and VI to mid-window through VB's divider, with a time constant of 0.43 us at typ and 0.57 us at
  // ss, and from VREG, where they float at power-up, slower still at first. The first count of a search waits until
  // they are some 50 mV from it at ss, and PRESET follows a CENTRE step with VI at a rail.
  localparam int FIRST_SETTLE_CYCLES = 200;  // 2 us, 3 us of PRE after BIAS
  localparam int PRESET_CYCLES   = 120;  // 1.2 us, VI from a rail to within 10 mV of mid-window at ss

  // FLL ends on CMP quiet for 1 us after a toggle in the run, a beat under about 0.7 MHz. VI can then still carry
  // a few tens of mV of the helper's offset, so the tank moves by some MHz when the helper lets go, and the
  // sub-sampling loop pulls that in during CHECK, which waits for CMP to be quiet.
  localparam int FLL_CYCLES      = 500;  // 5 us of FLL in one run, its time-out
  localparam int FLL_QUIET       = 100;  // 1 us without a CMP toggle
  localparam int FLL_RAIL        = 50;   // 0.5 us of LO or HI, judged again in CENTRE

  // A run that reaches its time-out with CMP still beating and VI past LO or HI within the last microsecond has
  // pushed VC against a band that does not reach 6.4 GHz, although VC itself may not have crossed the threshold yet.
  // CENTRE then steps the code towards that rail as if the rail had held.
  localparam int FLL_RAIL_RECENT = 100;  // 1 us

  // CENTRE judges LO and HI with the helper off, once VI has lost the helper pump's I R_Z offset
  // (R_Z C2 is about 0.1 us at ss).
  localparam int CENTRE_CYCLES   = 30;   // 0.3 us
  // VI and VC have met in CENTRE with the pump off, so HANDOVER only stops the PFD and cml2cmos before BYP and EN_SS.
  localparam int HANDOVER_CYCLES = 5;    // 50 ns

  // CHECK passes only with CMP quiet for 1 us. A beat leaves CMP unchanged for at most some 0.7 of its period, so
  // this holds LOCK low while the tank beats more than about 0.7 MHz from 6.4 GHz, which neither the count (6.25 MHz
  // a count) nor FLAG (some 9.4 MHz) can see.
  localparam int CHECK_QUIET     = 100;  // 1 us
  localparam int CHECK_PATIENCE  = 400;  // 4 us in CHECK before a count and window that passed are given up

  localparam int WINDOW_UNIT     = 10;   // T_win step, 100 ns
  localparam int RETRIES         = 2;
  localparam int HELD_WINDOWS    = 4;    // lock windows in LOCKED before the retry counts clear

  // A hold raised in the last counting cycle reaches the synchronised hold within three edges, so the
  // read-out waits four and an interrupted count is always aborted before it is taken.
  localparam int STOP_CYCLES     = 4;

  // The search counts over W / 4 (25 MHz a count at W = 128), enough to choose the nearer of two bands
  // 100 MHz apart; CHECK counts over the whole W.
  localparam int SEARCH_SHIFT    = 2;

  localparam logic [2:0] BANK_RESET = 3'd4;  // first step of the binary search

  // COUNT TARGETS
  // 6.4 GHz counts 8 W = 128 << w. CHECK passes a count within one count of the target at W = 128 and below (6.25 MHz
  // at W = 128, under f_th) and within the same 6.25 MHz at the longer windows. One count either side is kept
  // because a tank locked at exactly 6.4 GHz can read one off when a chain edge meets the window's edge. The 31st
  // and 33rd harmonics lie W / 4 counts either side; a count at least halfway to one of them, W / 8, is taken as a
  // wrong harmonic.
  function automatic logic [15:0] count_target(logic [2:0] w);
    return 16'd128 << w;
  endfunction

  function automatic logic [15:0] count_tolerance(logic [2:0] w);
    return (w <= 3'd3) ? 16'd1 : 16'd1 << (w - 3'd3);
  endfunction

  function automatic logic [15:0] harmonic_distance(logic [2:0] w);
    return 16'd2 << w;
  endfunction

  function automatic logic [2:0] search_code(logic [2:0] w);
    return (w > 3'(SEARCH_SHIFT)) ? w - 3'(SEARCH_SHIFT) : 3'd0;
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
      // CENTRE keeps the PFD and its divider running with the pump off, so that a return to FLL finds the PFD's
      // phase where it was; restarted, the PFD takes a whole slip of the beat to answer a frequency error again.
      ST_CENTRE: begin
        drive.en_h = 1'b1;
        drive.cnt_en = 1'b1;
        drive.pfd_en = 1'b1;
        drive.vim_en = 1'b1;
      end
      ST_HANDOVER: begin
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
