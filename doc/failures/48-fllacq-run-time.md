# fllacq takes 16 minutes on one worker

## Seen
fllacq at typ (schematic, one worker, with other benches running on the machine): 955.5 s. The nine vco decks took
56 s, the run from above 7.8 min and the run from below 7.2 min, each for 5 us.

## Cause
The 100 ps step limit (50 steps a cycle at 200 MHz) sets a floor of 50,000 time points a run, and the edges of R,
the divided clock and the pfd's pulses bring it to about 70,000. Each point takes about five Newton iterations over
about 110 PSP devices, and a hand run's statistics put 90% of the time in device evaluation.

## Fix
Partial. The runs went from 6 to 5 us (both settle by 3.6 us), and the fit reuses the band search's two end decks, so
nine vco decks are run instead of eleven. Hand runs with reltol = 2e-3 stopped on the time step of note 45 without
xmu and saved only 8% with it, so the tolerances stay at their defaults. The bench is still over its 10 minute aim; two benches, one
for each starting side, would run side by side in CI at about 8.5 minutes each.

## Shown by
The fllacq run of note 45: `wall_s.txt` 955.5 s.
