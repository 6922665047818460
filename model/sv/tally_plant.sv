// Real-number plant of tally-lock around its logic, with scenario controls for the reference and a phase step.
`timescale 1ns / 1ps
/* verilator lint_off BLKSEQ */

module tally_plant #(
  parameter real STEP_DEG = 30.0  // reference phase step at the tank, per rising edge of phase_step
) (
  input  logic       en_ss,
  input  logic       en_fll,
  input  logic       byp,
  input  logic       pre,
  input  logic       en_h,
  input  logic [2:0] bank,
  input  logic [1:0] trim,
  input  logic       ld_rst,
  input  logic       cnt_en,
  input  logic       pfd_en,
  input  logic       vim_en,
  input  logic       supply_on,   // VDDH present
  input  logic       ref_run,     // reference running
  input  logic       phase_step,
  output logic       clk,         // CKS0, REF/2
  output logic       pg,
  output logic       flag,
  output logic       cmp,         // lockdet's comparator, to the logic
  output logic       lo,
  output logic       hi,
  output logic       ref_lost,
  output logic       cnt_clk,
  output logic [1:0] cnt_state    // {DIVQ1, DIVQ0} of tspcdiv4
);

  localparam real STEP_S = 0.25e-9;
  localparam real STEP_NS = STEP_S * 1e9;
  localparam int  STEPS_PER_REF = 20;  // 200 MHz
  localparam real PI = 3.141592653589793;

  logic step;
  int   count;
  logic ref_edge;
  real  theta;
  real  ref_offset;

  real  vreg, frequency, cycles;
  real  vp, vi, i_p, i_i, i_fll, feedback_at;
  /* verilator lint_off UNUSEDSIGNAL */
  real  vc;    // read by the scenarios
  real  held;
  /* verilator lint_on UNUSEDSIGNAL */

  // TIMEBASE
  // States move on the rising step edge and derived values on the falling one; REF rises on step edges.
  initial begin
    step = 1'b0;
    count = 0;
    ref_edge = 1'b0;
    theta = 0.0;
    ref_offset = 0.0;
  end

  always #(STEP_NS / 2.0) step = ~step;

  always @(posedge step) count <= count + 1;

  always @(negedge step) begin
    ref_edge = ref_run && (count % STEPS_PER_REF == 0);
    theta = 2.0 * PI * (cycles - $floor(cycles)) - ref_offset;
  end

  always @(posedge phase_step) ref_offset = ref_offset + STEP_DEG * PI / 180.0;

  // CKS0 toggles a quarter step after each REF edge (refbuf's delay), so the logic's clock never meets a step edge.
  initial clk = 1'b0;
  always @(posedge step) if (ref_edge) clk <= #(STEP_NS / 4.0) ~clk;

  // BLOCKS
  model_ldo #(.STEP_S(STEP_S)) ldo (.step, .supply_on, .vreg, .pg);

  model_vco #(.STEP_S(STEP_S)) vco (.step, .on(pg), .bank, .vi, .vp, .vreg, .frequency, .cycles);

  model_pump #(.STEP_S(STEP_S)) pump (.step, .ref_edge, .theta, .en_ss, .trim, .held, .i_p, .i_i);

  model_lpf #(.STEP_S(STEP_S)) lpf (.step, .on(pg), .byp, .pre, .i_p, .i_i, .i_fll, .vp, .vi, .vc);

  model_divider #(.STEP_S(STEP_S)) divider (.step, .on(pg), .en_h, .cnt_en, .frequency, .feedback_at,
                                            .cnt_clk, .cnt_state);

  model_pfd #(.STEP_S(STEP_S)) pfd (.step, .ref_edge, .feedback_at, .pfd_en, .en_fll, .i_fll);

  model_lockdet lockdet (.step, .ref_edge, .theta, .rst(ld_rst), .cmp, .flag);

  model_vimon vimon (.step, .en(vim_en), .vi, .lo, .hi);

  model_refdet #(.STEP_S(STEP_S)) refdet (.step, .ref_edge, .ref_lost);

endmodule
