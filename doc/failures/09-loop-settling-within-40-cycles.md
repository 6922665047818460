# 09: the loop had not settled its frequency within 40 cycles

**Seen.** Whole decks at typ with every block on transistors, locked with no slip, missed loop_freq (mean frequency
over the last 20 of 40 reference cycles, within 20 ppm of 6.4 GHz) when the preset came near 45 degrees and the tank
started near 6.4 GHz: 31.4 ppm from a 47.0 degree preset with 0.04 MHz of free-running error, 22.5 ppm from 43.7
degrees and 0.35 MHz, 23.1 ppm from 53.4 degrees and 0.35 MHz. A run with 0.65 MHz of error gave 14.1 ppm from 59.8
degrees, because that error partly cancels the preset's tail (the loop bench's own rerun of note 08 gave the same,
14.2 ppm from 59.8 degrees; the other decks, run by hand, carried note 08's 1 Mohm on div2q's clock bias). The
sampled phase undershot by 6 to 8 degrees and crept back at a near-constant 0.6 degrees every 10 ns over the
whole measuring window.

**Cause.** The loop's slow mode. With R_P at 4.35 kohm and pump trim 11 the crossover was near 4 MHz and the zero
near 1.1 MHz (failure note 05), and the integral path's tail after the preset still held the frequency 100 to
170 kHz off at 100 to 200 ns. The sampled-data estimate of note 05 (under 10 ppm) left out the loop's delay of
about two bank periods, seen as the flat first three edges of every run.

**Fix.** R_PS in lpf from 350 ohm to 2.46 kohm, so R_P is 6.46 kohm: at trim 11 the crossover moves up to about
6 MHz and the zero down to 0.74 MHz (both scale with R_P). R_P at 5.38 kohm was tried and gave 19.0 ppm from 41.9
degrees and 15.1 ppm from 48.2 degrees with 0.68 MHz, too close to the limit. The ripple pole of R_P with the P
node's 0.73 pF falls from 50 to 34 MHz. The sampled phase now undershoots by 13 to 20 degrees before it settles,
more than before: the phase margin and the closed loop's bandwidth (rows phase_margin and bandwidth, the design
review's R3) are the model's to judge, and the pump trim can take the gain back at a corner where they fall short.

**Shown by.** Whole decks at typ run by hand on the loop bench's netlist, REF delay 539.9 ps (these carried a 1 Mohm
resistor on div2q's clock bias node, an always-biased node where it shifts the bias by about 1 mV; note 08): R_P 6.46 kohm gave 10.5 ppm from a 41.1 degree preset with 0.35 MHz of free-running error, 12.5
ppm from 34.6 degrees with 0.01 MHz, and 8.6 ppm from 47.3 degrees with 0.68 MHz, each locked, with no slip,
45.1 mW, and the last ten sampled errors within 1.7 degrees. The loop bench in CI gives the figure that stands.
