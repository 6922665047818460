# 243: the loop bench found no operating point at ff after gmpump changed

## Seen
The loop bench at ff (`signoff sim signoff/tally-lock.toml loop --corner ff`, schematic) on 9f194c1, with failure
note 240's gmpump and its HN and LP replicas at 5 uA, stopped at the settling run's operating-point deck. It was run
at VI 1.5649 V and again 1 and 2 mV either side, and each failed ("Transient op failed, timestep too small", then
"trouble with xdut.xbgr.xq3"), after dynamic gmin, true gmin and source stepping had failed. The ten-cycle deck's
operating point, the whole top on transistors, was found in the same run.

We ran the failing deck by hand on the same header and cells (ngspice 45, signoff's start-up file, one thread), with
only gmpump changed:

| gmpump in the settling deck | operating point |
|---|---|
| as on 9f194c1 | failed, as in the bench |
| as on fe84060 | found, dynamic gmin stepping |
| 9f194c1's with HN and LP replicas at 10 uA | found, dynamic gmin stepping |
| 9f194c1's with R_D of rppd, 40 um | found, dynamic gmin stepping |
| 9f194c1's with 20 uA tails (HN replica at 10 uA, LP at 5 uA) | failed |

## Cause
Not run down. The loop decks' operating points are found only narrowly (the whole deck's at typ in failure note
177), and unrelated changes inside gmpump moved this one either way.

## Fix
Not found yet. The HN and LP replicas were put back at 10 uA, as before failure note 240, where they sit at twice
the outputs' current density, since the settling deck then found its operating point by hand. The model and pump
benches were run again on that change (failure note 240 has their figures).

## Shown by
Not shown yet. The loop bench at ff on 1295f49 (replicas at 10 uA) found the settling deck's operating point at the
first VI, but the ten-cycle deck's, which had been found on 9f194c1, failed at 1.5649 and 1.5659 V. At 1.5639 V gmin
and source stepping failed again and ngspice's transient operating point finished, and the run was still going when
this note was written, so the loop bench at ff is open on this branch. The loop bench was not run at typ or ss.
