// Flat vector ports of tally_logic for the d_cosim bridge.
`timescale 1ns / 1ps

// d_cosim numbers a vector from its MSB, so bit 21 of inputs and bit 22 of outputs are the first nodes.
module tally_logic_cosim (
  input  logic [21:0] inputs,
  output logic [22:0] outputs
);

  logic       clk, rst_n, pg, flag, cmp, lo, hi, ref_lost, cnt_clk, div_q0, div_q1, rg_we;
  logic [1:0] rg_addr;
  logic [7:0] rg_wdata;
  logic       en_ss, en_fll, byp, pre, en_h, ld_rst, cnt_en, pfd_en, vim_en, lock;
  logic [2:0] bank;
  logic [1:0] trim;
  logic [7:0] rg_rdata;

  assign {clk, rst_n, pg, flag, cmp, lo, hi, ref_lost, cnt_clk, div_q0, div_q1, rg_addr, rg_wdata, rg_we} = inputs;

  tally_logic logic_core (.*);

  assign outputs = {en_ss, en_fll, byp, pre, en_h, bank, trim, ld_rst, cnt_en, pfd_en, vim_en, lock,
                    rg_rdata};

endmodule
