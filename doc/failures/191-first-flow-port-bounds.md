# 191: the first flow run missed its port bounds by the output delay

**Seen.** The first run of the flow (failure note 190's tally_hold in a copy, the SDC's first form) ended its clock
tree step at -1.07 ns of setup slack at the slow corner, and global routing's repair could not mend the 17
endpoints that failed. The worst path ran from RST_N through the reset gate and the REF_LOST hold to CNT_EN, 1.07 ns
long against a requirement of 0 ns. The same run failed a recovery check by 0.31 ns, from the reset synchroniser's
release flop to the count clock's edge counter.

**Cause.** The first SDC gave the analog controls an output delay of half a period against clk, and bounded the
asynchronous inputs and RST_N with `set_max_delay`. OpenSTA subtracts an output port's delay from such a bound, so
the 5 ns bound from RST_N to CNT_EN less the 5 ns output delay left nothing, and REF_LOST's 0.5 ns bound to the
gated enables became negative. The recovery check came from the reset's release, which crosses from clk into the
count clock's domain with no synchroniser and so was timed against an unrelated clock edge.

**Fix.** The analog controls have no output delay now. They are bounded by `set_max_delay` from clk instead, half a
period from the clock pin, and the bounds from RST_N and REF_LOST count from the port to the output alone. The
reset's release into the count clock's domain is a bounded crossing of one count clock period with no hold check,
because the chain is stopped while the reset is released (CNT_EN is low in reset and until the first count).

**Shown by.** The next run (failure note 192) met setup with 1.58 ns at the slow corner and hold with 0.052 ns at
the fast one, and global routing's repair found no violation.
