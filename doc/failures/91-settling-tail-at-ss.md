# 91: the settling run at ss missed loop_freq by its slow tail

**Seen.** Loop bench at ss, settling run (vco, div2q, div2h, cml2cmos and tspc2 as stand-ins fitted at ss, every
other block on transistors, REF delay 539.9 ps): a 35.7 degree preset, 0.36 MHz of free-running error, no slip,
the last ten sampled errors within 2.9 degrees and FLAG low, but 30.0 ppm over the last 20 reference cycles against
20. The sampled phase undershot to -19.0 degrees by the ninth edge and crept back at about 0.5 degrees every 10 ns
to the end of the run, alternating by 1.5 to 2.5 degrees between the banks.

**Cause.** The loop's slow mode, as at typ before failure note 09's fix. At ss the samplers' gain is lower (the
ten-cycle run's straight-line fit gives 0.088 V/rad over its 114 degrees of phase, and a sine through its
samples some 0.12 V/rad, against 0.19 V/rad at typ and 0.20 V/rad at ff), so the crossover falls towards the zero and the integral path's tail holds the
frequency off for longer.

**Fix.** None yet. The pump trim can take the gain back at ss; the choice belongs with the model's bandwidth and
phase margin rows, which are not built.

**Shown by.** The same run, whose sampled errors the bench prints edge by edge.
