# 238: make robust on a54c846 misses at the loop bench's ss and ff runs and in the model bench

**Seen.** `make robust JOBS=7` on a clean clone of a54c846 with an empty HOME (81 minutes, load up to 12 on eight
cores, record in *Long CI decks under small equivalent changes*) exited 1 with 78 misses. The lockdet, refloss,
fllacq, vco, divchain, tap, pump and ldo benches and the loop bench at typ, whose whole deck is the main job, had
none: every long deck ran to its end under each change and every figure stayed within its tolerance. The misses:

- The short operating-point deck op_0 of the loop and model benches at ss stopped on "singular matrix, check node
  vbg" under each change. The bench's own ladder of op settings (bench/top.py) runs such a deck again with the next
  settings, so the benches went on; in the baseline at ss the first settings also fail the same way (the CI log on
  a54c846 prints the retry).
- At ff under the 5 % shorter step the ten-cycle and settling runs' operating-point decks aborted once each before a
  retry at the next VI found them (failure note 244's decks); at ss and ff the ten-cycle and settling runs' figures
  moved past their tolerances under that change, by up to 2.7 degrees in ten_final_deg and 0.25 MHz in
  init_ferr_mhz at ff, 1.6 points in model_err_pct at ss.
- In the model bench the cold-start figures moved in steps: lock_time_us by up to 4.6 us, lock_time_design_us by up
  to 4.2 us and lock_centre_placements by one, under every change at every corner, with A_s and the loop's figures
  mostly inside their tolerances (zero decks: 5 to 8 of 36 figures past theirs under reltol and tmax at typ).

**Cause.** Not run down in this stop. The lock-time figures come from the sequencer's discrete decisions (a CENTRE
step, a time-out) on the fitted plant, so a small move of a fitted band can move a placement across a decision;
the step limit moves every oscillator deck's tank by some 0.7 MHz (failure note 237), which the ff runs' preset
errors follow.

**Fix.** None yet. The rows that CI judges were met on a54c846, and the misses stay listed in the record until each
is fixed or its tolerance is shown to be the bench's own accuracy.
