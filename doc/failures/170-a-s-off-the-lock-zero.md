# 170: the model's A_s was a sine fit at the zero the loop does not lock on

**Seen.** The model bench on f43f63d took A_s from the phase scan's sine fit (0.1727 / 0.1207 / 0.2017 V/rad at
typ / ss / ff) and the sampler's memory from a kicked deck at the scan's rising zero. The loop bench at ss on the same
netlists reads the held sample falling by 0.190 V/rad of error over the ten-cycle run (0.152 to 0.174 V/rad between
neighbouring samples of one bank), and the settling run's errors give G_P × 1.128 of the fits.

**Cause.** Three things, found on short decks at ss run by hand and then on the bench's own decks:
- The loop locks on the falling zero at every corner. K_P, G_P and R_P are positive, and neither vcobuf nor sspd
  inverts, so a held sample that falls as the phase advances is the stable one. The ten-cycle runs agree (VP falls
  with the error, ten_correction_sign +1 at every corner in the clean-clone CI run).
- The zero itself does not matter. At a steady phase the slope is the same at both zeros, because a half turn of the
  carrier only swaps the two sides of each differential bank. At ss single decks read 0.126 V/rad at each zero from
  0.2 rad kicks, and 0.135 and 0.134 V/rad from a 0.4 rad step across each zero, 20 ns after it. Pairs like the
  zero decks below read 0.1885 and 0.1302 V/rad at the rising zero at typ and ss, against 0.1894 and 0.1306 at the
  falling one.
- The scan is too fast for the sampler. The held sample moves by 0.90 of a phase step within an edge at ss (0.97 at
  typ, 0.99 at ff), and the rest creeps in over some 30 ns, the time constant of sspd's held common mode. The scan
  moves the phase by 0.31 rad an edge, so its fit (0.121 V/rad at ss) sees mostly the fast part. A harmonic fit of
  the scan's own samples shows no difference between its two zeros either (0.113 to 0.121 V/rad at each, with one,
  two or three harmonics).

The ten-cycle run's higher slope is not the sampler's gain: the run's held samples also drift after its operating
point (failure note 172).

**Fix.** Two zero decks at the scan's falling zero, gmpump on the held nodes, mirrored in sign: a 0.2 rad kick on
one bank A sample for the memory share, then the phase held 0.2 rad away, read 30 ns later for A_s. Their
difference cancels the drift they share. A_s reads 0.1894 / 0.1306 / 0.2281 V/rad (×1.097, ×1.083, ×1.131 of the
fits) and the share −0.100 / −0.100 / −0.092 (−0.116 / −0.121 / −0.109 before). The creep still to come after
30 ns is some 2 / 4.5 / 1 %. Rerun on the loop bench's ss runs of f43f63d with the new A_s and share, the comparison
reads model_err_pct 13.8 % (16.4 % before) and the settling run's factors G_P × 1.042 and G_I × 0.293.

**Shown by.** The model bench at typ, ss and ff on afe0944 (`a_s_v_per_rad`, `memory_share`, and the zero decks'
line in the log); the unit tests of `zero_values` and `fitted_zero`.
