# 74: CMP glitches at a bank handover at ff

**Seen.** In the lockdet bench's beat deck at ff (schematic), the 20 MHz beat gives two CMP rises a beat period
instead of one: CMP rises 0.20 ns after CKS0 falls, falls 0.39 ns later and rises again 0.23 ns after that. Bank B
held 87 mV before that edge, under the lowest trip seen at ff (96 mV), and the replica's bank A then held 176 mV.
The 8.33, 10 and 12.5 MHz beats at ff, and every beat at typ and ss, give one rise a period.

**Cause.** The glitch sits in the non-overlap gap, where pair A has just been enabled by CKS0 falling and pair B is
switched off as CKS1 rises 80 ps later. With a large sample on A and one just under the threshold on B, the
shared load sees pair B's tail current leave while dn is still moving. We have not separated this further.

**Fix.** None yet. A glitch adds a count, so at a fast beat FLAG comes sooner and no beat is hidden. The bench's
window counts take every CMP rise, and whether the chain counts a 0.23 ns low pulse was not run (the count deck's
aliased beat gives one rise a period at ff). The comparator's output would want a latch or hysteresis timed to the
hold, which is a change to lockdet and needs the whole-loop run.

**Shown by.** The lockdet bench at ff: the 20 MHz line of its log ("2 toggles a period") and toggles_20mhz (62 at
the worst phase, 31 at typ and ss).
