# 236: the whole deck's errors were taken from where its phase rested after 40 cycles

**Seen.** The loop bench at typ on db63ead (`signoff sim signoff/tally-lock.toml loop --corner typ`, schematic, the
whole deck) held lock with no slip, read 2.15 ppm over the last 20 cycles and 45.26 mW. The model's plant, run from
the deck's preset, gave model_err_pct 14.8 % with a final offset of −7.81 degrees, against 3.0 % on the ten-cycle
run of the same deck at the same corner. The scale fit of G_P and G_I (row settle_bw) then stopped the bench: it did
not converge in 60 iterations, and run on for 400 it drove G_I to 1e-9 of the fits.

**Cause.** The whole deck's errors were taken from the mean phase of its last five edges, as the settling run's and
the earlier whole deck's were. After 40 cycles that phase is 8.1 degrees below the samplers' zero (282.36 against
274.22 degrees), because the integral path has not yet taken the free-running error (−0.34 MHz) over from the P
path, which holds it with a phase error. The model's own zero is the samplers' zero, so the model started from a
preset 8.1 degrees larger than the run's (48.6 against 40.5 degrees) and ended 7.8 degrees from it. The scale fit
could bring the model's errors to rest at the run's resting phase only with no integral path at all.

**Fix.** The whole deck's edge table, the model comparison and the scale fit take the errors from the samplers'
zero that the ten-cycle checks fit on its first ten cycles, as the ten-cycle run's have been taken. The lock is
still judged on the errors from the mean of the last five edges, which shows that the phase has come to rest
within 10 degrees, and the bench prints final_error_deg, the last five edges' mean error from the samplers' zero.
The settling run at ss and ff is not changed.

**Shown by.** The same run's waveforms taken through the changed code: model_err_pct 2.76 % with a final offset of
+1.20 degrees, the model (Icarus, from the same preset) ending at −6.68 degrees against the run's −8.25. The scale
fit converged at G_P × 0.902 and G_I × 1.148 with 0.53 degrees rms left, so settle_bw_mhz 5.36 MHz and a phase
margin of 68.6 degrees. The clean-clone run of `make loop CORNER=typ` recorded in doc/loop-whole.md ran the changed
bench whole.
