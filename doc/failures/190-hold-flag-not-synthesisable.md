# 190: the sticky hold flag can't be synthesised

**Seen.** The first flow run (bench/flow.py, the kit's stock OpenROAD flow with `SYNTH_HDL_FRONTEND = slang`) stopped
in its first synthesis step. Yosys's SystemVerilog frontend reports

    rtl/tally_hold.sv:15:14: error: multiple asynchronous loads unsupported
      always_ff @(posedge clk or posedge set or negedge rst_n)

and elaborates nothing. Yosys's own Verilog reader can't take the RTL either, because it stops at the package's
functions (rtl/tally_pkg.sv line 64).

**Cause.** Each flop of tally_hold has two asynchronous controls, the set from REF_LOST and the clear from the reset.
The slang frontend maps a flop with one asynchronous load only. The kit's library could not take such a flop
anyway, because its one cell with both a set and a clear (sg13g2_sdfbbp_1) is marked dont_touch, and every other
flop has a clear alone.

**Fix.** The RTL has to give each flop of the hold flag a single asynchronous control. One form that keeps the
behaviour seen at the outputs sets both flops asynchronously from `set`, clears them synchronously while the reset
is asserted (the reset synchroniser gives two clock edges before its release), and gates the flag with the reset:

    always_ff @(posedge clk or posedge set)
      if (set)         {raw, first} <= 2'b11;
      else if (!rst_n) {raw, first} <= 2'b00;
      else             {raw, first} <= {first, 1'b0};

    assign hold = raw & rst_n;

It differs from the present RTL in one case only, a REF_LOST that is still high when the reset is released. There
the flag rises with the release, where the present RTL raises it on the next clock edge, as a flop with a
level-sensitive set in silicon would too. rtl/tally_hold.sv now takes this form.

**Shown by.** With that tally_hold in a copy of the project under build/ (and nothing else changed), the flow runs
through to its final report; the figures of its runs are in failure notes 191 and 192.
