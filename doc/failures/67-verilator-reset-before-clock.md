# No reset values before the first clock in Verilator

**Seen.** With RST_N starting high and pulled low at 1 ns, the cosim smoke deck read BANK = 000 and LD_RST low
at 3 ns, before the first clock edge at 5 ns; the reset values came only with that edge. The Icarus reset test
showed BANK = 100 and LD_RST high at 1 ns.

**Cause.** Verilator starts every flop at 0. The reset synchroniser's output then starts low, and the first fall
of RST_N leaves it low, so the flops reset by it see no falling edge until a clock edge samples it. Icarus starts
it at X, and X to 0 counts as a falling edge.

**Fix.** Outside synthesis, the synchroniser's two flops start high, as released. The fall of RST_N then reaches
every flop at once, in both simulators. In the loop deck, where RST_N starts low, the first clock edge resets the
logic as before.

**Shown by.** The smoke deck reads the reset values at 3 ns (cosim_ok = 1), the Icarus reset test passes, and the
loop bench's stimulus gives the same output trace as before (LOCK aside).
