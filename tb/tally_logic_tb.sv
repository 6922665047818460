// Self-checking Icarus testbench of tally_logic: reset, warm start, lock windows, REF_LOST and the bank count.
`timescale 1ns / 1ps

module tally_logic_tb;
  import tally_pkg::*;

  logic       clk = 1'b0, clk_run = 1'b1;
  logic       rst_n = 1'b1;
  logic       pg = 1'b0, flag = 1'b0, lo = 1'b0, hi = 1'b0, ref_lost = 1'b0;
  logic       cnt_clk = 1'b0, cnt_run = 1'b0;
  real        cnt_half = 4.85;
  logic [1:0] rg_addr = 2'd0;
  logic [7:0] rg_wdata = 8'd0;
  logic       rg_we = 1'b0;
  logic       en_ss, en_fll, byp, pre, en_h, ld_rst, cnt_en, pfd_en, vim_en, lock;
  logic [2:0] bank;
  logic [1:0] trim;
  logic [7:0] rg_rdata;

  int passed = 0, failed = 0, unknowns = 0;

  tally_logic dut (.*);

  // CLOCKS
  always #5 if (clk_run) clk = ~clk;
  always #(cnt_half) if (cnt_run) cnt_clk = ~cnt_clk;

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
  // Inputs move on the falling edge, away from the sampling edge.
  task automatic write(input logic [1:0] address, input logic [7:0] data);
    @(negedge clk);
    rg_addr = address;
    rg_wdata = data;
    rg_we = 1'b1;
    @(negedge clk);
    rg_we = 1'b0;
  endtask

  task automatic read(input logic [1:0] address, output logic [7:0] data);
    @(negedge clk);
    rg_addr = address;
    @(negedge clk);
    data = rg_rdata;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // rising edges of ld_rst and the cycle count between the last two
  int cycle = 0, ld_rise = 0, ld_period = 0, ld_width = 0;
  logic ld_last = 1'b1;
  always @(posedge clk) begin
    cycle++;
    if (ld_rst && !ld_last) begin
      ld_period = cycle - ld_rise;
      ld_rise = cycle;
    end
    if (ld_rst) ld_width++;
    ld_last = ld_rst;
  end

  // a cold start through BIAS into SEARCH, whose first bank count ends here
  task automatic expect_count(input int expected, input string name);
    int wait_cycles;
    wait_cycles = 0;
    while (!dut.meter_done && wait_cycles < 400) begin
      @(posedge clk);
      wait_cycles++;
    end
    #1;
    check(int'(dut.count_value) >= expected - 1 && int'(dut.count_value) <= expected + 1,
          $sformatf("%s: count %0d, expected %0d +-1", name, dut.count_value, expected));
  endtask

  logic [7:0] data;
  int start;

  initial begin
    // RESET
    // a falling edge, so the asynchronous resets act before the first clock edge
    $timeformat(-9, 1, " ns", 0);
    #0.5 rst_n = 1'b0;
    #0.5;
    check_known("outputs known in reset before any clock edge");
    check(!en_ss && !en_fll && !en_h && !pfd_en && !cnt_en && !lock && ld_rst && bank == BANK_RESET,
          "reset values");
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

    // WARM START: enable, warm, override code 5, trim 2
    write(ADDR_CTRL, 8'hAF);
    cycles(2);
    check(dut.state == ST_LDO && !en_ss, "waits for PG in LDO");
    // PG crosses in two edges and the third enters LOCKED
    @(negedge clk) pg = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    check(!en_ss && !lock, "no drive before PG has crossed");
    @(posedge clk);
    #1;
    check(cycle - start == 14, $sformatf("EN_SS on edge %0d after reset release", cycle - start));
    check(en_ss && byp && !en_h && !en_fll && !pre && !pfd_en && !cnt_en && vim_en, "warm start drive");
    check(bank == 3'd5 && trim == 2'd2 && lock, "warm start bank, trim, lock");
    check(dut.state == ST_LOCKED, "warm start state LOCKED");
    read(ADDR_STATUS, data);
    check(data == 8'h84, $sformatf("STATUS 0x%02h in lock", data));
    read(ADDR_BANK, data);
    check(data == 8'h05, "BANK read-back");
    read(ADDR_CTRL, data);
    check(data == 8'hAF, "CTRL read-back");

    // LOCK DETECTOR WINDOWS
    ld_width = 0;
    cycles(340);
    check(ld_period == 160, $sformatf("ld_rst period %0d cycles at T_win 1.6 us", ld_period));
    check(ld_width == 2, $sformatf("ld_rst %0d cycles high over two windows", ld_width));
    write(ADDR_WIN, {3'd3, 5'd7});
    cycles(200);
    check(ld_period == 80, $sformatf("ld_rst period %0d cycles at T_win 0.8 us", ld_period));
    write(ADDR_WIN, WIN_RESET);
    cycles(170);

    // vimon out of window for less than a whole window keeps lock
    @(negedge clk) lo = 1'b1;
    cycles(100);
    @(negedge clk) lo = 1'b0;
    cycles(5);
    @(negedge clk) lo = 1'b1;
    cycles(100);
    @(negedge clk) lo = 1'b0;
    cycles(60);
    check(lock && dut.state == ST_LOCKED, "short LO excursions keep lock");

    // FLAG drops lock at the window's end
    @(negedge clk) flag = 1'b1;
    cycles(2);
    check(lock, "FLAG acts only at a window's end");
    cycles(170);
    check(!lock && dut.state == ST_FLL, "FLAG leaves LOCKED for FLL");
    check(en_fll && en_h && pfd_en && cnt_en && !en_ss, "FLL drive");
    @(negedge clk) flag = 1'b0;

    // restart from RESET
    write(ADDR_CTRL, 8'h00);
    cycles(2);
    check(dut.state == ST_RESET && !en_ss && !en_h && !en_fll && !lock, "disable returns to RESET");
    write(ADDR_CTRL, 8'hAF);
    cycles(6);
    check(lock && en_ss, "warm start again");

    // vimon HI for a whole window moves to CENTRE
    @(negedge clk) hi = 1'b1;
    cycles(330);
    check(!lock && dut.state == ST_CENTRE, "HI over a whole window leaves LOCKED for CENTRE");
    @(negedge clk) hi = 1'b0;
    write(ADDR_CTRL, 8'h00);
    write(ADDR_CTRL, 8'hAF);
    cycles(6);
    check(lock, "warm start before REF_LOST");

    // REF_LOST: rises and falls while the clock is stopped
    @(negedge clk) clk_run = 1'b0;
    #20;
    ref_lost = 1'b1;
    #1;
    check(!en_ss && !en_fll && !pfd_en && !cnt_en && !lock, "REF_LOST gates at once with the clock stopped");
    #30;
    ref_lost = 1'b0;
    #20;
    check(!en_ss && !lock, "hold stays after REF_LOST falls, clock stopped");
    clk_run = 1'b1;
    @(posedge clk);
    #1;
    check(!en_ss && dut.hold, "hold on the first edge back");
    cycles(4);
    check(!dut.hold && dut.state == ST_FLL && !lock, "lock re-acquires after the clock returns");
    read(ADDR_STATUS, data);
    check(data[STATUS_REF_LOST], "STATUS ref_lost sticky");
    write(ADDR_STATUS, 8'h00);
    read(ADDR_STATUS, data);
    check(data[STATUS_REF_LOST], "STATUS ref_lost not cleared by a 0");
    write(ADDR_STATUS, 8'h08);
    read(ADDR_STATUS, data);
    check(!data[STATUS_REF_LOST], "STATUS ref_lost cleared by writing 1");

    // REF_LOST with the clock running holds for the pulse and two edges
    write(ADDR_CTRL, 8'h00);
    write(ADDR_CTRL, 8'hAF);
    cycles(6);
    @(negedge clk) ref_lost = 1'b1;
    cycles(3);
    check(!en_ss && !lock, "hold while REF_LOST is high");
    @(negedge clk) ref_lost = 1'b0;
    cycles(3);
    check(!dut.hold && dut.state == ST_FLL, "hold released, LOCKED left");

    // COLD START: LDO time-out, BIAS, SEARCH and its first bank count
    write(ADDR_CTRL, 8'h00);
    @(negedge clk) pg = 1'b0;
    write(ADDR_CTRL, 8'h01);
    cycles(LDO_TIMEOUT + 5);
    read(ADDR_STATUS, data);
    check(data[1] && dut.state == ST_LDO, "LDO time-out sets cal_fail and waits");
    @(negedge clk) pg = 1'b1;
    cycles(4);
    check(dut.state == ST_BIAS && pre && !en_h, "BIAS after PG");
    check(bank == BANK_RESET, "search starts at bank 4");
    cnt_run = 1'b1;
    cycles(BIAS_CYCLES);
    check(dut.state == ST_SEARCH && en_h && cnt_en && pre && !en_ss, "SEARCH drive");
    // 103.1 MHz over 128 cycles of 10 ns
    expect_count(132, "bank count");
    cnt_run = 1'b0;
    write(ADDR_CTRL, 8'h00);
    cycles(2);
    read(ADDR_STATUS, data);
    check(!data[1], "cal_fail cleared in RESET");

    // a dead CNT_CLK counts zero
    write(ADDR_CTRL, 8'h01);
    cycles(BIAS_CYCLES + 5);
    expect_count(0, "dead count clock");

    // asynchronous reset in lock
    write(ADDR_CTRL, 8'hAF);
    write(ADDR_CTRL, 8'h00);
    write(ADDR_CTRL, 8'hAF);
    cycles(6);
    @(negedge clk) rst_n = 1'b0;
    #1;
    check_known("outputs known at reset in lock");
    check(!en_ss && !lock && bank == BANK_RESET && ld_rst, "reset in lock");
    cycles(3);
    check_known("outputs known during reset");

    $display("reset_unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
