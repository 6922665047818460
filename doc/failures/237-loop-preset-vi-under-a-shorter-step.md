# 237: make robust read the loop's preset VI against a tolerance finer than its step

**Seen.** `python3 bench/robust.py --jobs 3 --bench loop --corner typ` on a clean clone of fe84060: every deck ran to
its end under each change, and every figure stayed within its tolerance but two. Under the step limit 5 % shorter
band_vi_v moved from 1.24888 to 1.24449 V and preset_vi_v from 1.24532 to 1.24082 V, against the 1 mV allowed. The
whole deck's own figures held: init_ferr_mhz moved by -0.027 MHz (0.03 allowed), freq_err_ppm by -0.50 ppm,
model_err_pct by +0.08 points, and the loop locked with no slip.

**Cause.** The tank's frequency on the bench's step. The band decks and the loop decks take 3 ps steps with the
trapezoidal rule, some 52 steps a tank cycle, and the rule runs an oscillator slow by about (2 pi / 52)^2 / 12, some
0.1 %. We ran the loop bench's band 3 deck kki_00_b3 of that run by hand (typ, schematic, one thread) with only its
step changed:

| step (ps) | tank frequency (MHz) |
|---|---|
| 3.0 (the bench's) | 6394.273 |
| 2.85 (5 % shorter) | 6394.983 |
| 1.5 | 6399.802 |
| 0.75 | 6401.183 |

The figures follow f0 - c h^2 with c = 0.82 MHz/ps^2, so at 3 ps every oscillator deck reads the tank 7.4 MHz (0.12 %)
low, and the 5 % shorter step takes 0.71 MHz of it back. In the tmax run every point of the band 3 sweep read 0.7 to
0.8 MHz higher, and with K_I at 160.2 MHz/V the crossing at 6.4 GHz moved 4.4 mV down. The preset deck and the whole
deck run on the same step, so the preset still starts the run 0.34 to 0.37 MHz from 6.4 GHz in the run's own
numbers (init_ferr_mhz), which is what the row loop_init_ferr judges. The 1 mV tolerance came from the bench's own
retry of the preset and never held the step's part.

**Fix.** No deck changes: the preset VI is a setting of the run, taken at the run's step, and no row reads it. Its
tolerance in bench/robust.py is 6 mV: 0.71 MHz over the least K_I of band 3 at its preset over the corners (140.6
MHz/V at ss, 5.1 mV), rounded up. The rows that a 0.12 % error in the tank's frequency could reach are the vco bench's band ends,
which lie 176 MHz or more (2.6 %) inside osc_fmin and osc_fmax at every corner (vco bench on the biases from bgr).

**Shown by.** The same robust run at typ judged with the new tolerance; the whole `make robust` run recorded in
doc/robust.md.
