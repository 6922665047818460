# 206: a fifth of a band step missed the worst placement at ff

**Seen.** The model bench on bed89de placed 6.4 GHz at each fifth of a band step out to ±0.5 (21 cold starts a
corner) and read lock_time 19.66 us at ff, met, at skew 2 and +0.4. The same ff plant (the run's own
`plant.params`) in Icarus at the odd tenths, with the scenarios of c9844f9, locked in 21.19 us at −0.1 and
21.85 us at +0.1, both at skew 2 with a CENTRE step. At typ and ss the odd tenths stayed under the fifths' worst
(19.79 and 23.36 us against 20.91 and 23.63 us). On the fitted bands and at skew 1 they read at most 16.50, 18.55
and 17.27 us at typ, ss and ff, none with a CENTRE step.

**Cause.** At skew 2 the placements that need a CENTRE step take some 5 us more than their neighbours, and which
placements need one does not follow the placement smoothly. The search picks the band whose count is nearest the
target, a count is 6.25 MHz, and at ff the CENTRE cases fell at −0.1, +0.1, +0.2 and +0.4 but not at 0 or +0.3.
A grid of fifths can then miss the slowest of them.

**Fix.** Skew 2 runs at every tenth of a band step over one whole step (−0.5 to +0.4), as the logic bench places
its bent bands. The fitted bands and skew 1 keep the fifths: they reach at least 0.6 of a step either side of their
mid-window frequency at the oscillator rows' least span, so they never need a CENTRE step. Their lock time still
moves by 2 to 4 us across the step, and the odd tenths read up to 1.0 us above the fifths there (skew 1 at ff,
16.91 against 15.90 us; on the fitted bands 18.55 against 18.31 us at ss and 17.27 against 16.82 us at ff), all
well under the worst at skew 2. The sweep is 24 cold starts a
corner.

**Shown by.** The model bench at typ, ss and ff on the commit of this change (figures in the report of that run).
