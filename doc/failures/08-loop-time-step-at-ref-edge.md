# 08: the whole deck stopped on its time step at a REF edge

**Seen.** Loop bench at typ in a clean-clone CI run held to two cores: the deck (VI 1.3235 V, REF delay 543.6 ps)
found its operating point through ngspice's transient fallback and then stopped at 50.5436 ns, the start of a REF
rising edge, with "Timestep too small ... trouble with xdut.xdiv2q.xq14" (the helper tap pair of div2q). 15 minutes
of the run were lost, and the bench failed, so loop_lock_typ and power had no figure.

The first mend, a rerun of the deck with VI 2 mV higher, ran on and locked (14.2 ppm, no slip, 45.1 mW in `make loop
CORNER=typ`), but signoff voided that run all the same: the bench's own output named the first run's ngspice error,
and any ngspice error voids a run. The CI run of that commit failed after 4565 s, with 4542 s of CPU in the loop
bench, which fits the same two decks; its log was not kept, so the void is shown by the `make loop` run only.

Later, with R_P raised (note 09) and REF delay 541.6 ps, the deck stopped the same way at 50.5416 ns, again at the
start of the eleventh REF edge, this time with "trouble with xdut.xvco.xq1" (the core pair).

**Cause.** Not isolated; it behaves as a numerical one, and it is repeatable: the same deck stops at the same instant
on every run. Each stop came at the start of the eleventh REF edge, 50 ns after the first, some 10 ns before EN_SS,
with the loop still open. Decks cut at 53 to 55 ns ran past that instant with VI 2 mV higher, gmin at 1e-10 S,
rshunt at 1e10 ohm, Gear in place of trapezoidal integration, a 1 Mohm resistor on a clock bias node, or a REF delay
2 ps either way. None of EN_SS, EN_H, BYP_H and LOCK changes between 45 ns and the stop.

**Fix.** In the bench: no rerun, since signoff voids it anyway; a deck that stops fails at once. The REF delay is
539.9 ps, whose deck runs through (below); the preset moves from about 45 to about 41 degrees. In the circuit:
div2h's clock bias node keeps 2 µA through a 1 Mohm rhigh to ground, so that with the helper off it sits one Vbe
under VREG rather than hanging on a diode that carries no current, with the bases of both clock pairs and their
coupling capacitors whose only DC path is junction leakage; this is a better power-down state (the coupling
capacitors stay charged for the helper's start), but it is not shown to be the cure: the deck at 541.6 ps stopped
with it in.

**Shown by.** Decks of the loop bench at typ, cut at 55 ns, run by hand on its netlist (R_P 6.46 kohm, VI 1.3235 V):
with the rhigh in div2h, REF delays of 537.9, 539.9, 543.6 and 545.6 ps ran past the eleventh edge and 541.6 ps
stopped at 50.5416 ns, as in CI; without the rhigh, 539.9 and 541.6 ps ran past it, and with rshunt at 1e10 ohm,
541.6 ps did too. Earlier whole decks (40 cycles) that ran through carried the 1 Mohm resistor on div2q's clock
bias node by a slip of the probe script, not on div2h's; they are the runs of note 09. A neighbouring deck may still
stop; the bench then fails in CI, and never passes on a rerun.
