# 206: a fifth of a band step missed the worst placement at typ

**Seen.** The model bench on bed89de placed 6.4 GHz at each fifth of a band step out to ±0.5 (21 cold starts a
corner) and read lock_time 20.91 / 23.63 / 19.66 us at typ / ss / ff, each at skew 2. The same plants (each run's
own `plant.params`) in Icarus at the odd tenths, with the scenarios of c9844f9, locked at typ in 21.19 us at −0.1
and 21.85 us at +0.1, both at skew 2 with a CENTRE step, so the fifths had missed the worst at typ by 0.94 us. At
ss the odd tenths read at most 23.36 us and at ff 19.79 us (both at +0.3, skew 2). On the fitted bands and at skew
1 they read at most 17.27, 18.55 and 16.50 us at typ, ss and ff, none with a CENTRE step.

**Cause.** At skew 2 the placements that need a CENTRE step form a stretch of 0.3 to 0.4 of a band step (−0.2 to
+0.1 at typ, +0.2 to +0.4 at ff), and the lock time still rises by some 1.5 us across it. A grid of fifths takes
two points of that stretch and can miss its slow end.

**Fix.** Skew 2 runs at every tenth of a band step over one whole step (−0.5 to +0.4), as the logic bench places
its bent bands. The fitted bands and skew 1 keep the fifths: they reach at least 0.6 of a step either side of their
mid-window frequency at the oscillator rows' least span, so they never need a CENTRE step. Their lock time still
moves by 2 to 4 us across the step, and the odd tenths read up to 0.24 us above the fifths there (18.55 against
18.31 us on the fitted bands at ss, 16.91 against 16.69 us at skew 1 at typ), well under the worst at skew 2. The
sweep is 24 cold starts a corner.

**Shown by.** The model bench at typ on 6fd0971 (`signoff sim ... model --corner typ`): lock_time 21.85 us at skew
2 and +0.1, four placements with a CENTRE step (20.91, 21.19, 20.30 and 21.85 us at −0.2, −0.1, 0 and +0.1).
