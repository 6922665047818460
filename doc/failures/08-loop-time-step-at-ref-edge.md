# 08: the whole deck stopped on its time step at a REF edge

**Seen.** Loop bench at typ in a clean-clone CI run held to two cores: the deck (VI 1.3235 V, REF delay 543.6 ps)
found its operating point through ngspice's transient fallback and then stopped at 50.5436 ns, the start of a REF
rising edge, with "Timestep too small ... trouble with xdut.xdiv2q.xq14" (the helper tap pair of div2q). 15 minutes
of the run were lost, and the bench failed, so loop_lock_typ and power had no figure.

The first mend, a rerun of the deck with VI 2 mV higher, ran on and locked (14.2 ppm, no slip, 45.1 mW in `make loop
CORNER=typ`), but signoff voided that run all the same: the bench's own output named the first run's ngspice error,
and any ngspice error voids a run. The CI run of that commit failed after 4565 s, with 4542 s of CPU in the loop
bench, which fits the same two decks; its log was not kept, so the void is shown by the `make loop` run only.

**Cause.** Not isolated; it behaves as a numerical one. The same deck cut at 53 ns stopped at the same instant, and
ran on past it with VI 2 mV higher, with gmin at 1e-10 S, with rshunt at 1e10 ohm, with trapezoidal integration
swapped for Gear, or with a 1 Mohm resistor holding div2h's clock bias node (CKB) while the helper is off. While
EN_H is low, CKB hangs on a diode that carries no current, and with it the bases of both clock pairs and their
coupling capacitors, whose only DC path is junction leakage and ngspice's 1 pA a volt.

**Fix.** In the circuit: div2h's clock bias node keeps 2 µA through a 1 Mohm rhigh to ground, so it sits one Vbe
under VREG with the helper off (and its coupling capacitors stay charged for the helper's start). In the bench: no
rerun, since signoff voids it anyway; a deck that stops fails at once.

**Shown by.** Whole decks at typ run by hand on the loop bench's netlist, each to the end of its 40 cycles: with the
1 Mohm rhigh in div2h, at VI 1.3215, 1.3235 and 1.3255 V (REF delay 543.6 ps), all ran through and locked; without
it, the deck at 1.3235 V stopped at 50.5 ns, and ran through with rshunt at 1e10 ohm. This shows only that these
decks pass, not that every neighbouring deck will; the next stop would fail the bench in CI, not pass it.
