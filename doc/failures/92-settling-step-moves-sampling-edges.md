# 92: a coarse step in the settling run moves refbuf's sampling edges

**Seen.** The settling run at a 3 ps step costs some 9 CPU seconds a nanosecond at ss, about 2300 s for its 250 ns,
so we tried a larger step once its oscillator stand-in integrated only its phase. On a 20 ns slice of the settling
deck at ss (REF delay 539.9 ps, band decks' figures of the last CI run), against the same slice at 3 ps:

| largest step | truncation tolerance | CPU (s) | sampling edge | sampled phase (deg) | held sample (mV) |
|---|---|---|---|---|---|
| 3 ps | 1 (d_cosim's) | 208 | reference | reference | reference |
| 6 ps | 7 | 130 | +0.20 to +0.24 ps | +0.45 to +0.52 | -0.10 to +0.18 |
| 10 ps | 1 | 96 | +0.58 to +0.83 ps | +1.35 to +1.93 | -0.69 to +0.70 |
| 10 ps | 7 | 89 | +0.58 to +0.83 ps | +1.35 to +1.93 | -0.69 to +0.70 |
| 20 ps | 7 | 59 | +1.90 to +3.64 ps | +3.94 to +7.90 | -4.42 to +1.62 |

Each CPU time includes some 20 s of operating point. At 10 and 20 ps the step sat at its maximum everywhere, so the
truncation tolerance made no difference.

**Cause.** refbuf's CKS edges and the samplers' tracking are integrated with too few points at 10 ps and above:
the falling edges of CKS0 and CKS1 come later by a step-dependent share of a picosecond, and that moves the sampled
phase, while the held samples change by a part of a degree. The stand-in itself reads the same at every step.

**Fix.** The settling run takes a 6 ps step with ngspice's own truncation tolerance of 7. Its phase offset is
steady to 0.07 degrees over the slice, so it drops out of the errors, which are taken from the lock point, and its
held samples agree within 0.1 degree. The run then costs some 5.5 CPU seconds a nanosecond, not the 1.2 that a
300 s run would need.

**Shown by.** The slices above, run by hand; the loop bench prints each run's CPU time.
