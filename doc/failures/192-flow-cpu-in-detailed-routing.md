# 192: the flow took twice its CPU budget, most of it in detailed routing

**Seen.** With failure note 190's tally_hold in a copy of the project, the first flow run took 1168 CPU s on one
thread, against 600 s for the bench. Detailed routing took 914 s of it: 92 s of pin access, 155 to 170 s for each of
its first three iterations (570, 183 and 205 violations, all but a few Metal2 spacing errors and shorts), and then
four stubborn-tile iterations of some 65 s each on one last violation. Global routing took 115 s, most of it in a
timing repair that could not succeed (failure note 191).

**Cause.** Two. The cells sat side by side, so their Metal2 pin vias met, which gave most of the first iterations'
errors. The last violation was a pin on the left edge beside one of the ring's via stacks from the Metal1 rails up
to TopMetal1, which cross every layer the pins use. In the second run, with cell padding alone, a single violation
of that kind (a Metal3 spacing error between VDD and the CNT_CLK pin at the left edge) again held detailed routing
in stubborn-tile iterations of 120 s each, and the run took 869 CPU s.

**Fix.** flow/config.mk pads every cell by two sites in global placement and one in detailed placement, and places
the pins on the top and bottom edges alone, where the ring is TopMetal2 and no via stack crosses the pin layers.
The SDC of failure note 191 leaves global routing's repair nothing to do.

**Shown by.** The third run (bench/flow.py on the copy) took 509 CPU s in all, 339 s of it in detailed routing
(0 violations after its fifth iteration) and 47 s in global routing, with setup slack 1.594 ns at the slow corner,
hold slack 0.060 ns at the fast corner, no routing violation and no gate-level mismatch.
