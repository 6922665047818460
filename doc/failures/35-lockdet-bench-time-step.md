# 35: lockdet bench took 35 minutes a corner, and its long decks mis-sampled the carrier

**Seen.** The first-round lockdet bench ran its window and beat decks with a uniform 19.5 ps maximum step and its
phase decks at 3.1 ps, about 35 minutes a corner on two workers. Scratch decks at typ (30 ns, first-round sizes)
compared against a uniform 3.125 ps reference showed that the step does not follow the accuracy the rows need: a
uniform 50 ps step moved the sampling edges by 6-8 ps and the held samples by up to 70 mV, and it was still about
0.9 s of CPU a nanosecond.

**Cause.** Only the carrier at the sampling instants needs a fine step, but the maximum step applies everywhere.
With the carrier on, the truncation-error control itself holds the step near 50 ps between the instants, so a
larger maximum step alone saves nothing. Raising trtol to 15 or 30 let the step grow to 200 ps but moved the held
samples by 25-50 mV and the edges by 2-3 ps, drifting for over 100 ns, so it is not used.

**Fix.** A bench-only PWL source on its own node places breakpoints every 25 ps from 150 ps before each sampling
edge to 50 ps after it (the edge delays come from the scan deck); the rest is left to the error control. Against
the 3.125 ps reference this keeps the held samples within 3 mV and the edges within 0.35 ps, at 0.4 of the
reference's iterations. A window ending only 25 ps after the edge gave 20-60 mV errors, so 50 ps stays. The carrier
now starts at a zero crossing (a delayed SIN), which removes the coupling-capacitor offset that made the first
round wait 60 ns. The four phase decks became one slow scan, refdet moved to the refstop deck, the beat decks stop
15.5 beat periods after the start (a whole window only if FLAG is still low), and only the probed vectors are saved.

**Shown by.** The lockdet bench (signoff sim, one worker, the cores shared with other runs): 1439 s at typ,
1374 s at ss and 1551 s at ff, against about 35 minutes on two workers before. That is still above the 20 minutes
a corner wanted; the in-lock window alone takes about 8 minutes and the 10 MHz beat about 7.5.
