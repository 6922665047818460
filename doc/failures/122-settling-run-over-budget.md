# 122: at 80 cycles the settling run alone took the ss corner over the loop bench's budget

**Seen.** Loop bench decks at ss, each started from its own operating point at t = 0 and cut at 20 ns: the settling
deck at a 6 ps step took 87 s of analysis time (12331 iterations over 3413 time points), the ten-cycle deck 225 s.
Scaled to the runs, the settling run's 80 cycles (some 403 ns) would take about 1770 s and the ten-cycle run about
590 s, which with the fits and operating points is some 2440 s against the bench's 1800 s a corner. At typ the same
slices took 52 s and 178 s.

**Cause.** The settling run is four times longer than before (80 reference cycles from t = 0 in place of 40 after a
52 ns start), and its step stays at its maximum everywhere, so its cost grows with its length. Its time goes on the
transistor blocks, which are loaded at every iteration whatever they do.

**Fix.** The settling run takes a 20 ps step. On the same 20 ns slice at ss (REF delay 1250 ps) against the 6 ps
run, and at 20 ps against a 12 ps slice with REF delay 1246.9 ps:

| largest step | iterations | time points | sampled phase (deg) | held samples (mV) |
|---|---|---|---|---|
| 6 ps | 12331 | 3413 | reference | reference |
| 10 ps | 8575 | 2073 | +1.13 to +1.17 | within 0.3 |
| 12 ps | 7618 | 1742 | +1.83 to +1.86 | within 0.4 |
| 15 ps | 6676 | 1414 | +3.12 to +3.20 | within 1.0 |
| 20 ps, against 12 ps | 5747 | 1076 | +4.33 to +4.50 | within 0.6 |

The sampling edges come later by the same share of a degree at every edge, which moves the lock point and leaves the
errors; VP agrees within 0.1 mV at every step. The analysis time of a slice moved by up to 30 % between two runs of
the same deck on this shared machine (62.7 and 47.9 s at 12 ps), so the step is chosen on the iteration count with
that margin. A run at 6 ps with reltol 2e-3 took as long as at 1e-3.

**Shown by.** The slices above, run by hand; the loop bench prints each run's analysis time, and cpu_s.txt holds the
bench's CPU time.
