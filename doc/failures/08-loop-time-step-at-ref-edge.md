# 08: the whole deck stopped on its time step at a REF edge

**Seen.** Loop bench at typ in a clean-clone CI run held to two cores: the deck (VI 1.3235 V, REF delay 543.6 ps)
found its operating point through ngspice's transient fallback and then stopped at 50.5436 ns, the start of a REF
rising edge, with "Timestep too small ... trouble with xdut.xdiv2q.xq14" (the helper tap pair of div2q). 15 minutes
of the run were lost, and the bench failed, so loop_lock_typ and power had no figure.

**Cause.** Not isolated; it behaves as a numerical one. The same deck cut at 53 ns stopped at the same instant, and ran on past it
with VI 2 mV higher, with gmin at 1e-10 S, with rshunt at 1e10 ohm, or with a 1 Mohm trickle holding div2h's bias
node while it is off. A PMOS switch that holds the same node at VREG instead did not help. The whole deck converges
only narrowly; its operating point shows the same, failing for some VI values or tank kicks where neighbouring ones
pass.

**Fix.** In the bench: a run that stops on its time step, or whose operating point fails, is run again with VI 2 mV
higher, then lower, then 4 mV either way, and the bench says so on stderr. The nodes that float while the helper is
off (div2h's bias and latch nodes, with EN_H low) are the first suspects for a circuit fix that would make the deck
converge robustly; that needs a probe of its own.

**Shown by.** The truncated decks above, run by hand on the CI run's netlist; the loop bench's stderr names every
retry.
