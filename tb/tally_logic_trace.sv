// Reset before the clock and a fixed random stimulus of tally_logic, traced a cycle a line for Icarus and Verilator.
`timescale 1ns / 1ps

module tally_logic_trace;
  import tally_pkg::*;

  localparam real CLOCK_START_NS = 200.0;
  localparam int  CYCLES = 6000;

  logic       clk, clk_run;
  logic       rst_n = 1'b0;  // low from t = 0 by its declaration, which makes no event
  logic       pg, flag, cmp, lo, hi, ref_lost;
  logic       cnt_clk, div_q0, div_q1;
  logic [1:0] rg_addr;
  logic [7:0] rg_wdata;
  logic       rg_we;
  `include "tally_logic_outputs.svh"

  string case_name;
  int    failures = 0, unknowns = 0, cycle = 0;
  logic  [31:0] seed;

  tally_logic dut (.*);

  // CHECKS
  `include "tally_check.svh"

  function automatic logic [22:0] outputs();
    return {en_ss, en_fll, byp, pre, en_h, bank, trim, ld_rst, cnt_en, pfd_en, vim_en, lock, rg_rdata};
  endfunction

  // Icarus 13 gives a wrong $isunknown on a concatenation of nets (failure note 63); the parity is unknown as soon
  // as one bit is.
  function automatic logic unknown_outputs();
    return (^outputs()) === 1'bx;
  endfunction

  // The outputs while RST_N is low, before any clock edge too: BANK 100, TRIM 01, PRE and LD_RST high, the rest low.
  task automatic expect_reset(input string when);
    if (unknown_outputs()) unknowns++;
    check(!unknown_outputs(), {when, ": every output known"});
    check(outputs() == {5'b00010, BANK_RESET, TRIM_OPERATING, 1'b1, 4'b0000, 8'h00},
          $sformatf("%s: reset values, outputs %b", when, outputs()));
  endtask

  // STIMULUS
  // A 32-bit LFSR (x^32 + x^22 + x^2 + x + 1) from a fixed seed, so that both simulators see the same inputs.
  function automatic logic [31:0] next(input logic [31:0] value);
    return {value[30:0], value[31] ^ value[21] ^ value[1] ^ value[0]};
  endfunction

  // The clock's edges fall on multiples of 5 ns, and every other input moves on an odd multiple of 50 ps, so no
  // input ever changes on a clock edge and neither simulator has a race to resolve.
  initial begin
    clk = 1'b0;
    wait (clk_run === 1'b1);
    forever begin
      #5 clk = ~clk;
      if (!clk_run) wait (clk_run === 1'b1);
    end
  end

  // CNT_CLK, a foreign clock, on a half period of 5.1 ns from 0.05 ns
  initial begin
    cnt_clk = 1'b0;
    #0.05;
    forever #5.1 cnt_clk = ~cnt_clk;
  end

  // TRACE
  // Half a cycle after each rising edge, once the reset has been asserted: the outputs and the register read back.
  always @(negedge clk) begin
    cycle++;
    if (unknown_outputs()) unknowns++;
    $display("%0d %b %0d", cycle, outputs(), dut.state);
  end

  task automatic idle(input real span_ns);
    #(span_ns);
  endtask

  // Random inputs for the given number of cycles, each move 2.55 ns after a rising edge.
  task automatic stimulus(input int count);
    repeat (count) begin
      @(posedge clk);
      #2.55;
      seed = next(seed);
      pg = (seed[7:0] != 8'h00) ? 1'b1 : ~pg;
      flag = seed[15:11] == 5'd0;
      cmp = seed[10:9] == 2'd0 ? ~cmp : cmp;
      lo = seed[20:16] == 5'd1;
      hi = seed[20:16] == 5'd2;
      div_q0 = seed[21];
      div_q1 = seed[22];
      rg_we = 1'b0;
      if (seed[31:26] == 6'd0) begin
        rg_we = 1'b1;
        rg_addr = seed[25:24];
        // mostly enable, so the sequencer runs; now and then a warm start, an override, a clear
        rg_wdata = (seed[23] ? 8'h01 : seed[8:1]) | {7'd0, seed[12] | seed[13]};
      end else begin
        rg_addr = seed[25:24];
      end
      if (seed[31:20] == 12'h001) begin
        // a REF_LOST pulse with the clock running, and now and then with the clock stopped
        ref_lost = 1'b1;
        if (seed[19]) begin
          clk_run = 1'b0;
          #60.05;
          ref_lost = 1'b0;
          #20.0 clk_run = 1'b1;
        end else begin
          #25.0 ref_lost = 1'b0;
        end
      end
    end
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    if (!$value$plusargs("mode=%s", case_name)) $fatal(1, "trace: no +mode=NAME");
    seed = 32'h1d2c3b4a;
    {pg, flag, cmp, lo, hi, ref_lost, div_q0, div_q1, rg_we} = '0;
    rg_addr = ADDR_STATUS;
    rg_wdata = 8'h00;
    clk_run = 1'b0;

    // RESET BEFORE THE CLOCK
    if (case_name == "low_from_start") begin
      // RST_N low from t = 0 and the clock still for 200 ns
      #0.5 expect_reset("RST_N low from t = 0, 0.5 ns");
      idle(100.0);
      expect_reset("RST_N low from t = 0, no clock, 100 ns");
    end else if (case_name == "pulse_from_start" || case_name == "pulse_before_clock") begin
      // a reset pulse that is over before the clock starts, from t = 0 or from a fall of RST_N
      if (case_name == "pulse_before_clock") begin
        #0.05 rst_n = 1'b1;
        #19.95 rst_n = 1'b0;
      end
      #0.5 expect_reset("reset pulse, 0.5 ns into it");
      #39.5 rst_n = 1'b1;
      #1 check(!unknown_outputs() && !cnt_en && !en_ss && !lock,
               "reset pulse over, no clock yet: outputs known and off");
    end else $fatal(1, "trace: unknown mode %s", case_name);
    #(CLOCK_START_NS - $realtime);

    // CLOCK, THEN RELEASE
    clk_run = 1'b1;
    if (case_name == "low_from_start") begin
      repeat (3) @(posedge clk);
      #2.55 expect_reset("RST_N low, clock running");
      rst_n = 1'b1;
    end
    repeat (2) @(posedge clk);
    #2.55;
    check(dut.meter.phase == 2'd0 && !cnt_en, "meter idle after the reset");
    check(dut.state == ST_RESET, "sequencer in RESET after the reset");

    // ENABLE, THEN RANDOM INPUTS
    rg_we = 1'b1;
    rg_addr = ADDR_CTRL;
    rg_wdata = 8'h01;
    @(posedge clk);
    #2.55 rg_we = 1'b0;
    rg_addr = ADDR_STATUS;
    stimulus(CYCLES);
    $display("unknowns = %0d", unknowns);
    $display("trace %s failures = %0d", case_name, failures);
    $finish;
  end

endmodule
