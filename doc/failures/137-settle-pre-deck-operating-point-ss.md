# 137: the PRE deck's operating point at ss

**Seen.** `make settle CORNER=ss` on 784f9b9 stopped in its first PRE deck (VC and VI from 0 V): ngspice reported a
singular matrix at `xvco.gi2n`, one of the integral varactor's coupled gates, before its gmin stepping went through,
and the bench counts that report as a failed run. The step decks of the same run passed, and the PRE decks had
passed at typ.

**Cause.** The PRE decks set only method = trap, without the step decks' rshunt. With the tank at rest, each coupled
varactor gate hangs on its 300 fF cap and 20 kohm to a tap, and without rshunt the first operating-point attempt at
ss found the matrix singular there, as the vco bench's own decks do at the bias taps.

**Fix.** The PRE decks carry rshunt = 1e12 ohm and the step decks' solver settings, and run through the same retry
on a failed operating point.

**Shown by.** Hand runs of the PRE decks from 0 V and from power-up at ss with the change (no singular matrix), and
the ss section of `doc/search-settling.md`.
