# 232: the lockdet count deck stepped over its toggle chain's edges

**Seen.** In a partial `make robust` on a clean clone of 3fd3add (the lockdet bench at typ, ss and ff, four bench
runs side by side), the count deck at ff with reltol 5 % tighter stopped at 701.998 ns: "timestep too small,
timestep = 1.25e-22: trouble with x0.xqn" (vcobuf's npn), so the bench failed. Every other count and CI deck ran
to its end. We ran that deck's own text by hand (carrier 0.161521 V a side, schematic netlists of 3fd3add, one
thread) and it stopped at the same point. The bench on 3fd3add at ff with the change on the count deck alone
(`signoff sim`, so its carrier, 0.161525 V, came from the unchanged CI deck's A_s) ran to FLAG, but ngspice ended
the pause of the deck's stop condition with "doAnalyses: Too many iterations without convergence" instead of "pause
requested", and the bench read the run as failed.

**Cause.** Three things, each on the edge of what the solver does with this deck.

- The chain's minimum-size stages switch far less charge than ngspice's chgtol (1e-14 C), so the step control
  does not see them and lets a step of 50 to 100 ps cross a whole stage. In the failing run, after RST fell, 76 steps
  of more than 50 ps moved a latch node of the chain (ka, kb, q or qb of a stage) by more than 0.6 V, the most 1.03 V
  in 95 ps. At 701.90 ns a 95 ps step crossed stage 1 (q1 0.26 to 1.10 V) and
  ended with stage 2's master latch in mid-flight (ka2 0.46 V, kb2 0.65 V). We saved ngspice's state there
  (snsave) and resumed it (snload), which stops in the same way within 2 s, and patched the step limit in the
  saved state. A first step of 99 ps, 101 ps or 12.5 ps from that point converged and the run went on to its end.
  The deck's own first step of 100 ps did not converge, and every shorter retry, down to 1.25e-22 s, failed too.
  reltol 1e-3 or gmin 1e-10 in the saved state changed nothing.
- With a stop condition, ngspice reports the pause that ends the run with the last error text it kept. A run whose
  operating point had met an iteration limit on its way, which the transient operating point then made good, so
  prints "Too many iterations without convergence", and sim.log_failures rightly takes that for a failure.
- From zero, vcobuf's followers charge the samplers' coupling capacitors to their 1.6 V bias at once. The count
  deck's transient operating point, on 1 ns steps, ended in NaN in vcobuf's self-heating at ss once the sensors
  below were in (run again by hand on a 5 ns deck at ss: "Transient op failed, timestep too small"), and on 0.25 ns
  steps it did so at ff: the failure of the loss decks in failure note 159, which their 0.25 ns steps had only
  moved.

**Tried.** At ff, on the count deck of 3fd3add run by hand (schematic, one thread). The last column is the largest
move of a saved latch node in one step after RST falls, and each run but the first ran to its end.

| deck | Newton iterations | largest move in one step |
|---|---|---|
| reltol 5 % tighter (the failing run) | 62,402 to the abort | 1.03 V (95 ps) |
| reltol 5 % tighter, chgtol 1e-15 | 99,489 | 0.82 V (37 ps), six nodes saved |
| reltol 5 % tighter, chgtol 1e-16 | 132,536 | not saved |
| plain | 65,246 | not saved |
| plain, step limit 50 ps | 87,052 | 0.95 V (50 ps) |
| plain, step limit 25 ps | 121,473 | 0.70 V (25 ps) |
| plain, sensors on g, q and qb of each stage | 67,457 | 0.61 V (45 ps) |

**Fix.** The count deck (bench/lockdet.py, count_job):

- copies g, FLAG and each stage's kb, q and qb onto 1 pF through a unity voltage-controlled source, which reads the
  node and loads nothing, so the step control cuts a step over any of their edges to the edge's own time;
- has no stop condition and runs to its fixed stop, 15 ns past the time that the 16th toggle is due;
- starts its operating point with vcobuf's emitters at 1.6 V and its thermal nodes at 5 K above ambient
  (`.nodeset`, released once the operating point is found), on 1 ns steps as before.

With these, the deck of the failing run (carrier 0.161521 V, reltol 5 % tighter) ran to its end at ff in 75,860
iterations with 16 toggles to FLAG at 0.782208 us, and the plain deck at ss in 72,469 with FLAG at 0.783350 us
(0.783442 us before). The sweep decks, the lock deck and the loss decks keep their operating point from zero, and
the CI deck starts warm.

**Shown by.** The lockdet bench on f2ec602 at typ and e94ef5c at ss and ff (the same bench code; `signoff sim`,
schematic, two workers) met every row at typ, ss and ff, with 16 toggles to FLAG at 0.78255, 0.78335 and 0.78223 us.
In `make robust` on e94ef5c (the lockdet bench at typ, ss and ff, two bench runs side by side) the count deck ran to
its end under reltol 5 % tighter at every corner, ff included, and under the step limit 5 % shorter. Under every timed
source 1 fs later it stopped at ss at its first time point ("timestep too small, initial timepoint: trouble with node
esense16#branch", the sensor on FLAG), so the sensors, which are ideal sources onto 1 pF, still leave this deck on the
solver's edge and the fix is not complete.

**Completed by failure note 234.** Each sensor now drives its 1 pF through 10 ohm, so its current stays bounded on
the shortest steps, and the ss deck with every timed source 1 fs later runs to its end. The same note fixes the
decision flops' start state, on which the FLAG time depended.
