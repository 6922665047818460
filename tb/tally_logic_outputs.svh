// The outputs of tally_logic, declared once for the benches that connect to it by name.
  logic       en_ss, en_fll, byp, pre, en_h, ld_rst, cnt_en, pfd_en, vim_en, lock;
  logic [2:0] bank;
  logic [1:0] trim;
  logic [7:0] rg_rdata;
