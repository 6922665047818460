// Icarus reset test of tally_logic, with the register port, the warm start's timing and the REF_LOST hold.
`timescale 1ns / 1ps

module tally_logic_tb;
  import tally_pkg::*;

  logic       clk = 1'b0, clk_run = 1'b1;
  logic       rst_n = 1'b1;
  logic       pg = 1'b0, flag = 1'b0, cmp = 1'b0, lo = 1'b0, hi = 1'b0, ref_lost = 1'b0;
  logic       cnt_clk = 1'b0, div_q0 = 1'b0, div_q1 = 1'b0;
  logic [1:0] rg_addr = 2'd0;
  logic [7:0] rg_wdata = 8'd0;
  logic       rg_we = 1'b0;
  `include "tally_logic_outputs.svh"

  int passed = 0, failed = 0, unknowns = 0;

  tally_logic dut (.*);

  // CLOCKS
  always #5 if (clk_run) clk = ~clk;

  // CHECKS
  task automatic check(input logic condition, input string name);
    if (condition === 1'b1) passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s", $realtime, name);
    end
  endtask

  task automatic check_known(input string name);
    if (!known_outputs()) unknowns++;
    check(known_outputs(), name);
  endtask

  function automatic logic known_outputs();
    // an unknown or floating bit makes the parity unknown
    return (^{en_ss, en_fll, byp, pre, en_h, bank, trim, ld_rst, cnt_en, pfd_en, vim_en, lock, rg_rdata}) !== 1'bx;
  endfunction

  // REGISTER PORT
  `include "tally_register_port.svh"

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // logic clock edges, counted from the reset release
  int cycle = 0, start = 0;
  always @(posedge clk) cycle++;

  function automatic int cycle_count();
    return cycle - start;
  endfunction

  logic [7:0] data;

  initial begin
    // RESET
    // a falling edge, so the asynchronous resets act before the first clock edge
    $timeformat(-9, 1, " ns", 0);
    #0.5 rst_n = 1'b0;
    #0.5;
    check_known("outputs known in reset before any clock edge");
    check(!en_ss && !en_fll && !en_h && !pfd_en && !cnt_en && !lock && ld_rst && bank == BANK_RESET,
          "reset values");
    check(trim == TRIM_OPERATING, "pump trim at the operating code in reset");
    #16;
    rst_n = 1'b1;
    start = cycle;
    @(posedge clk);
    check_known("outputs known at reset release");
    cycles(3);
    check_known("outputs known after reset");
    read(ADDR_WIN, data);
    check(data == WIN_RESET, "WIN reset value");
    read(ADDR_STATUS, data);
    check(data == 8'h00, $sformatf("STATUS 0x%02h after reset", data));

    // WARM START: enable, warm, override code 5, trim field 01 (pump trim 2)
    write(ADDR_CTRL, 8'h6F);
    cycles(2);
    check(dut.state == ST_LDO && !en_ss, "waits for PG in LDO");
    // PG crosses in two edges and the third enters the warm-start state, on the edge the loop bench expects
    @(negedge clk) pg = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    check(!en_ss, "no drive before PG has crossed");
    @(posedge clk);
    #1;
    check(cycle_count() == 14, $sformatf("EN_SS on edge %0d after reset release", cycle_count()));
    check(en_ss && byp && !en_h && !en_fll && !pre && !pfd_en && !cnt_en && vim_en, "warm start drive");
    check(bank == 3'd5 && trim == 2'd2 && !lock, "warm start bank and trim, LOCK low");
    check(dut.state == ST_WARM, "warm-start state");
    @(posedge clk);
    #1;
    check(!ld_rst, "first lock window opens on the next edge");
    read(ADDR_STATUS, data);
    check(data == {ST_WARM, 4'b0100}, $sformatf("STATUS 0x%02h in the warm-start state", data));
    read(ADDR_BANK, data);
    check(data == 8'h05, "BANK read-back");
    read(ADDR_CTRL, data);
    check(data == 8'h6F, "CTRL read-back");
    write(ADDR_BANK, 8'hFF);
    read(ADDR_BANK, data);
    check(data == 8'h05, "BANK ignores writes");

    // REF_LOST: rises and falls while the clock is stopped
    @(negedge clk) clk_run = 1'b0;
    #20;
    ref_lost = 1'b1;
    #1;
    check(!en_ss && !en_fll && !pfd_en && !cnt_en && !lock, "REF_LOST gates at once with the clock stopped");
    #30;
    ref_lost = 1'b0;
    #20;
    check(!en_ss, "hold stays after REF_LOST falls, clock stopped");
    clk_run = 1'b1;
    @(posedge clk);
    #1;
    check(!en_ss && dut.hold, "hold on the first edge back");
    cycles(2);
    check(!en_ss && dut.hold_s, "synchronised hold still gating on the third edge back");
    cycles(3);
    check(!dut.hold_any && en_ss && dut.state == ST_WARM && dut.window < 4, "warm-start window restarted");
    read(ADDR_STATUS, data);
    check(data[STATUS_REF_LOST], "STATUS ref_lost sticky");
    write(ADDR_STATUS, 8'h00);
    read(ADDR_STATUS, data);
    check(data[STATUS_REF_LOST], "STATUS ref_lost not cleared by a 0");
    write(ADDR_STATUS, 8'h08);
    read(ADDR_STATUS, data);
    check(!data[STATUS_REF_LOST], "STATUS ref_lost cleared by writing 1");

    // LDO time-out
    write(ADDR_CTRL, 8'h00);
    #1;
    check(trim == TRIM_OPERATING, "a CTRL write of zero gives the operating pump trim");
    @(negedge clk) pg = 1'b0;
    write(ADDR_CTRL, 8'h01);
    cycles(LDO_TIMEOUT + 5);
    read(ADDR_STATUS, data);
    check(data[1] && dut.state == ST_FAIL && !pre, "LDO time-out sets cal_fail in FAIL");
    @(negedge clk) pg = 1'b1;
    cycles(4);
    check(dut.state == ST_FAIL, "FAIL holds when PG comes late");
    write(ADDR_CTRL, 8'h00);
    cycles(2);
    read(ADDR_STATUS, data);
    check(!data[1] && dut.state == ST_RESET, "cal_fail cleared in RESET");

    // asynchronous reset in the warm-start state
    write(ADDR_CTRL, 8'hEF);
    cycles(6);
    check(en_ss, "warm start again");
    @(negedge clk) rst_n = 1'b0;
    #1;
    check_known("outputs known at a reset with EN_SS on");
    check(!en_ss && !lock && bank == BANK_RESET && ld_rst && trim == TRIM_OPERATING,
          "reset values after a reset with EN_SS on");
    cycles(3);
    check_known("outputs known during reset");

    $display("reset_unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
