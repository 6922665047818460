# 01: the loop started 7 MHz off frequency on the stand-ins

**Seen.** The loop bench with every block a behavioural stand-in (typ): the oscillator stand-in is set to
6.4 GHz exactly, yet the sampled phase ran off at about 12 degrees a reference cycle before EN_SS, and the loop
pulled in with one cycle slip (cycle_slips = 1, locked = 0).

**Cause.** Trapezoidal integration at 3 ps a step lowers a simulated 6.4 GHz oscillator by about (ωh)²/12, 0.12%
or 7.7 MHz. A VI taken from a run with another step, or from the nominal tuning law, is off by the difference.

**Fix.** The loop deck uses the vco bench's own time step and options (2.5 ps, reltol 1e-4), so the VI that the band
sweep finds gives 6.4 GHz in the loop too; the stand-in's preset VI carries the (ωh)²/12 correction.

**Shown by.** The stand-in loop at typ afterwards: cycle_slips = 0, locked = 1, freq_err_ppm 3.8.
