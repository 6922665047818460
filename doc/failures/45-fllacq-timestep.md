# fllacq run from below stops on a time step

## Seen
fllacq at typ (schematic, R_Z 13 kohm, 45 uA): the run from 6.35 GHz stopped with "Timestep too small" at
0.97 us (node ib). Hand runs of the same deck stopped at 0.21 us (node ckr, with rshunt = 1e12) and at 2.35 us
(node vreg, with the PMOS of the bias gate removed). The run from 6.45 GHz, with the same cells, finished.

## Cause
Two faults of the bench, none of a block. The stand-in's output was a behavioural voltage with 30 ps edges, and no
charge that the truncation-error check sees sat on it, so 100 ps steps jumped over every edge: in a hand run to
1.2 us, each of the 480 edges of the divided clock moved by more than 0.6 V between two time points. Plain
trapezoidal steps of 100 ps on nodes with time constants of a few ps (CKR, UP, DN, RST) also leave an error that
changes sign every step and decays by only about 10% a step. Each stop came in the step after a divided-clock edge
landed on that ringing. A hand run with reltol = 2e-3 stopped the same way at 0.44 us (node ib); the same deck with
xmu = 0.45, or with Gear integration, ran through.

## Fix
The stand-in now integrates its phase and gives a sine, which 100 ps steps follow, into a copy of tspcdiv4's two
output inverters, so the edges are made by transistors. The bench damps the trapezoidal rule with xmu = 0.45 (no LC
tank is simulated in this deck, so the damping costs nothing there). The runs last 5 us, and a run that ends more
than 1 MHz off fails the bench, so the 5 us limit still means something.

## Shown by
A hand run from 6.35 GHz with the new stand-in alone (first-round pfd, 6 us) finished: settled at 3.57 us, mean error
0.008 MHz. fllacq at typ (schematic, pfd of note 41, one worker): both runs finished; from 6.45 GHz settled at
3.281 us, mean error -0.0185 MHz; from 6.35 GHz settled at 3.534 us, mean error 0.1332 MHz; `fll_settle_us = 3.534`,
`fll_err_mhz = 0.13316`, `fll_ki_mhz_per_v = 165.52`.
