# 90: the band decks' VI leaves the tank off 6.4 GHz in the top at ss and ff

**Seen.** Ten-cycle runs of the loop bench's deck, run by hand at ss and ff (every block on transistors, the logic
through d_cosim, REF delay 539.9 ps, VC and VI preset to the band decks' crossing: 1.1048 V at ss and 1.6233 V at
ff). Over the 10 ns before EN_SS the tank ran 5.3 to 5.8 MHz slow at ss and 1.2 to 2.8 MHz fast at ff, where the
whole deck at typ starts 0.35 to 0.65 MHz off. At ss the sampled phase fell by some 10 degrees a reference cycle from
EN_SS, crossed the lock point at the fifth edge and ended 75 degrees past it, with VP still climbing at the tenth;
the P path had to make up the offset alone, since the integral path moved VI by 0.05 mV in ten cycles. The loop
bench's own ten-cycle run at ss (REF delay 521.3 ps) started 20.9 degrees ahead of the lock point and ended 93.1
degrees behind it, past the samplers' peak, with VP at 1.345 V: some 3.6 MHz of correction against the 5.5 MHz
offset, and VI 1.4 mV up. It counted 32 tank cycles in every reference cycle and its correction had the right sign,
but it does not hold. At ff (REF delay 485.0 ps) the same run started 15.3 degrees ahead, drifted to 24.3 degrees
over the loop's first three edges and ended 1.0 degree behind, well held.

**Cause.** Not isolated. In the top the regulator holds VREG at 2.513 to 2.522 V at ss and 2.478 to 2.489 V at ff,
moving by some 10 mV peak to peak, against about 2.4985 V in the band decks (2.5 V through 0.5 ohm); the bank bits, the tail bias
and the filter's capacitors all ride on VREG, and the sign of the offset follows VREG's at both corners. The bank
switch from code 4 to 3 is not the cause: the frequency is flat within 0.5 MHz from 11 ns after it.

**Fix.** None yet. The ten-cycle run keeps the band decks' VI, as the two runs are defined, and its figures show the
loop pulling the offset in; its ten cycles are too few to settle it. The next step is to run the band decks from
the regulator's VREG at that corner, or to measure the tank's pushing against VREG, and to preset VI from that.

**Shown by.** The same runs: the tank's frequency in 3 ns windows before EN_SS, and VREG from the deck's control
trace. The loop bench's ten-cycle run prints the preset and final phase errors that it gets.
