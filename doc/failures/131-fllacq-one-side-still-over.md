# fllacq on one recorded side is still over five CPU minutes

## Seen
fllacq at typ, as CI runs it on 87952e1 (schematic, three workers, other benches on the machine), took 366.8 CPU s
(353.9 s wall) against 300 s: `fll_settle_us = 3.115`, `fll_err_mhz = 0.0065363`, `fll_ki_mhz_per_v = 162.68`. The
one acquisition run took 343 s for 388236 Newton iterations, the five oscillator decks of the fit and the two
operating-point probes about 24 s. Run again on dce7e9b, with the same deck code and a quieter machine, it took
328.2 CPU s (315.6 s wall, the run 305 s) with the same figures. Before this change the bench took 746.9 CPU s
(failure note 130).

## Cause
The change has three parts, and only the first is large.

- CI runs one side. The recorded sweep (`make fllacq-sweep CORNER=typ`, `doc/fllacq-sweep.md`) runs both sides with
  the bench's deck and with the deck before, and CI runs the side whose bench deck settles later (from 6.35 GHz,
  3.115 us against 2.836 us from 6.45 GHz) after checking the sha256 of pfd, fllpump, lpf, the oscillator decks'
  blocks and the deck code against the record. The two sides cost the same, so this halves the acquisition.
- trtol = 20 takes 8 to 10 % of the run's iterations (failure note 130).
- The fit runs on the recorded band, five decks in place of the band search's nine, about 20 s.

What is left is one 6 us run of some 390,000 Newton iterations at 0.64 to 0.9 ms each, depending on how busy the
machine is, since device loading is nine tenths of an iteration and no setting tried loads fewer devices or takes
fewer iterations without a stop on a time step. At the 0.79 ms an iteration of the last clean-clone CI run (722 s
for the fit and two runs of about 430,000) the bench would take some 330 s. The budget needs about 310,000
iterations, a fifth fewer than the 100 ps step limit and the edges of 1200 reference cycles allow.

Fewer oscillator decks would save at most 15 s. A quadratic through the three middle points differs from the
five-point cubic by up to 3.7 MHz where the loop runs (VI 0.95 to 1.65 V), and a cubic through the upper four by up
to 3.5 MHz, as large as the five-point fit's own residual (3.1 MHz at 1.25 V), so the five decks stay.

## Fix
Partial, kept: the bench is at about half its CPU time and its rows are shown as before, both sides in the record
and the slower one in CI. The 300 s are not reached. We tried R's edges from a tanh source with xmu = 0.4 on this
route (eba7b64): from 6.45 GHz its run took 324575 iterations and 253 s, but from 6.35 GHz it stopped at 1.626 us
at node ib, where a hand run of the same deck with the edge's sharpness rounded to 35 had run through, so that
commit was taken back (failure note 130). What would reach the budget otherwise changes what a row shows, so none
was made here: a run shorter than 6 us, or the pfd's and fllpump's devices in a cheaper model.

## Shown by
`make fllacq-sweep CORNER=typ` on 72ae717 (1391 CPU s, 729 s wall, three workers) and on eba7b64, and `signoff sim
signoff/tally-lock.toml fllacq --corner typ` on 87952e1 and dce7e9b (`build/signoff/fllacq-after` and
`fllacq-after2`), all at typ on ngspice 45.
