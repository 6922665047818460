# 121: the ten-cycle deck's operating point failed in the warm-start state

**Seen.** The ten-cycle deck at typ with every warm-start output high from the operating point (EN_SS, BYP, LD_RST,
VIM_EN, bank 3, trim 01) and VC and VI at 1.3206 V: gmin stepping and source stepping failed, and the transient
operating point stopped with "timestep too small". The same deck at 1.3240 V failed too. With all outputs low it
converged, and it also converged with only VIM_EN low, or only LD_RST low, or only EN_SS or only the bank bits high.

**Cause.** The whole deck's operating point converges only narrowly (a known trait of this deck), and vimon's
comparators enabled at the operating point were one condition too many. Nothing in the circuit is wrong: each of these
states runs in the transient.

**Fix.** VIM_EN is left out of the outputs that start high, so it rises with the logic's first evaluation at 0.1 ns.
LO and HI reach the sequencer only at the end of a lock window, which no run reaches. Each run now takes its
operating point from a 20 ps deck of its own as a .nodeset, and an operating-point deck that still fails is run again
with VI 1 mV either side, which the bench prints.

**Shown by.** The loop bench's operating-point decks at typ, ss and ff, and the runs that start from them.
