# Helper-loop settling read on a run that ends at its limit

## Seen
fllacq's runs lasted 5 us, the fll_settle limit itself, and the settling time was the last sample outside
±1 MHz of 6.4 GHz. A frequency that cycles ±2 MHz and happens to be inside at 5 us then reads as settled at
about 4.98 us with a mean error near zero. Found by feeding such a trace to the measurement; no bench run has
shown a limit cycle.

## Cause
A settling time is only shown by the time spent inside the band after it, and a run that stops at the limit
leaves no time after it.

## Fix
The runs last 6 us, so the frequency must stay inside ±1 MHz from the settling time through a 1 us tail past the
limit. The longest stay inside ±1 MHz of a ±2 MHz cycle is a sixth of its period, so the tail shows any such cycle
up to 6 us long; the helper loop crosses over near 0.5 MHz. fll_err is now the mean over 5 to 6 us. The
measurement is `settle_time` in the fllacq bench, tested with a decay of known time constant, a 3.8 us limit
cycle and a run that ends outside.

## Shown by
fllacq at typ (schematic, fit from the same run's vco decks, band 3): from 6.45 GHz settled at 3.321 us, mean
error -0.0044 MHz; from 6.35 GHz settled at 3.554 us, mean error 0.0157 MHz; `fll_settle_us = 3.554`,
`fll_err_mhz = 0.015705`, `fll_ki_mhz_per_v = 162.62`. The bench took 1171.6 s of CPU, 186 s more than the 5 us
runs of the last CI run (986 s).
