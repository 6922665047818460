# 235: the whole deck lost the tank hold of the ten-cycle deck

**Seen.** `make loop CORNER=typ` on a clean clone of c418e99 with an empty HOME stopped after three minutes. The
whole deck's operating-point deck (whole_op) found no operating point at VI 1.2453, 1.2463, 1.2443, 1.2473 and
1.2433 V (gmin and source stepping failed, then the transient operating point on its time step). The bench failed
on the last one's "no such vector i(vvddh)", and make exited 2. The same failure was seen again on this machine
from another clean clone of c418e99. On the same commit the ten-cycle deck of the same top found its operating
point in CI.

**Cause.** The whole deck and its operating-point deck had their own code in the bench, apart from the ten-cycle
run's. Failure note 177 made the ten-cycle deck hold the tank (`.ic` of TP and TN about the tank's common mode)
through its operating point, and that fix went into the ten-cycle code alone. whole_op still left the tank free,
which is the case that note 177 found to fail at typ. The whole deck last ran on 94bfef4, before note 177, and no
CI bench ran it since, so nothing showed that the two decks had drifted apart. The two decks' operating-point
lines differed in that one `.ic`.

**Fix.** One function writes the transistor deck for any number of reference cycles, and one its operating-point
deck, which holds the tank as the run does. At typ the loop bench runs that deck for 40 reference cycles in CI, and
`make loop CORNER=typ` is that bench. At ss and ff the ten-cycle run is the same deck stopped after ten cycles. A
unit test writes the decks of both paths at one corner and finds the same operating-point deck and run decks that
differ in their stop time alone. The `--deck` and `--stand-ins` options and the Makefile's `DECK` are gone, so that
no second way into the deck is left to drift.

**Shown by.** `make loop CORNER=typ` on a clean clone of 512dfe5 with an empty HOME (doc/loop-whole.md). whole_op
converged at the first VI, and the whole deck ran its 40 cycles from whole_op's nodeset with no retry. Every loop row
at typ was met. Apart from the title line, whole_op is the ten-cycle run's operating-point deck of the loop bench at
typ on c418e99, and the whole deck is that run's ten-cycle deck with a stop of 203.8 ns in place of 53.8 ns.
