# fllacq run from below stops on a time step

## Seen
fllacq at typ (schematic, R_Z 13 kohm, 45 uA): the run from 6.35 GHz stopped with "Timestep too small" at
0.97 us (node ib). Hand runs of the same deck stopped at 0.21 us (node ckr, with rshunt = 1e12) and at 2.35 us
(node vreg, with the PMOS of the bias gate removed). The run from 6.45 GHz, with the same cells, finished.

## Cause
Not found yet. The failing node moves between runs, which points at the solver rather than one device; the run
from below is the one in which the fllpump's UP mirror switches every cycle.

## Fix
Open. Next steps: damp the trapezoidal rule (ngspice xmu option), then look for a discontinuity in the UP mirror
and its keep-alive at the moment UP is steered away.

## Shown by
Open.
