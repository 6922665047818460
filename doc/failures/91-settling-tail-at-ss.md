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

**Fix.** Pump trim 01, which the linear model puts at 3.4 MHz closed-loop bandwidth at ss (5.8 at typ, 7.0 at ff),
with the preset VI and the oscillator stand-in taken from the regulator's supply (failure note 90) and the
phase-integrated stand-in at a 6 ps step (failure note 92). The settling run
at ss then held with no slip from a 50.5 degree preset, its last ten errors within 2.6 degrees, 8.4 ppm over the
last 20 reference cycles. The tail is still there, much smaller: the error crosses zero at the twelfth edge, swings to −3.1
degrees by the 24th and comes back to +1.3 degrees at the end, alternating by about 2 degrees between the banks.

**Shown by.** The loop bench's settling run at ss, whose sampled errors the bench prints edge by edge.
