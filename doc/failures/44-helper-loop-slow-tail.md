# Helper loop settles slowly from 50 MHz above

## Seen
fllacq at typ (schematic, fit from the vco decks of the same run: band 3, K_I = 165 MHz/V at 6.4 GHz) with
R_Z = 20 kohm and 30 uA: the run from 6.45 GHz overshot to -7.3 MHz at 1.4 us and was still -1.48 MHz off at the
end of the 4 us run.

## Cause
The first cut placed the helper zero at 80 kHz for the first-cut K_I of 110 MHz/V. The measured K_I of 165 MHz/V
put the crossover near 0.5 MHz, six times the zero, and the closed loop's slow pole sits near the zero, so the
overshoot decayed with R_Z C_I = 2 us.

## Fix
R_Z went to 13 kohm and the fllpump to 45 uA, which keeps I R_Z at 0.6 V and moves the zero to 120 kHz (a quarter of
the crossover at the measured K_I). C2 stays 5 pF, so the ripple pole moves to 2.4 MHz, still four crossovers up.

## Shown by
fllacq at typ after the change, run from 6.45 GHz: within 1 MHz from 3.84 us, mean error over the last 1 us
0.002 MHz. The run from 6.35 GHz stopped on a time-step failure (note 45).
