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

**Cause.** The band decks feed the tank from ideal sources, which the top replaces with bgr and ldo. We ran the
band deck of the vco bench at ss on band 3 (its loads, the loop's 3 ps step, one point each) with the top's
conditions added one at a time:

| deck | VREG | bias IBT, IBD, IBS | VI, VP (V) | tank (MHz) |
|---|---|---|---|---|
| band deck, crossing | 2.4985 V (2.5 V through 0.5 ohm) | 50 uA | 1.1048, 1.25 | 6399.94 |
| supply at 2.5185 V | about 2.517 V | 50 uA | 1.1041, 1.2606 (the top's) | 6397.00 |
| VI and VP moved with VREG | about 2.517 V | 50 uA | 1.1233, 1.2685 | 6400.18 |
| supply and bias as in the top | about 2.517 V | 61.73 uA | 1.1041, 1.2606 | 6394.11 |
| bgr and ldo on transistors | 2.516 to 2.518 V | bgr's IB0 to IB3 | 1.1041, VREG/2 | 6394.11 |

The varactors tune against the tank's common mode, so a VREG 18.5 mV high with VI and VP fixed slows the tank by
2.9 MHz, and it returns to within 0.24 MHz when VI and VP move with VREG, as the filter's capacitors make them do in
the top. The rest is the bias: bgr delivers 61.7 uA at 125 C (the ldo bench's ib_ua), the tail then draws 3.79 mA
in place of 3.09 mA and the tank swings 1.25 V pp in place of 1.02 V, which slows it by another 2.9 MHz. Both add
to the 5.3 to 5.8 MHz seen in the top. At ff bgr gives 43.7 uA and VREG sits below the band decks' level, so both
move the tank the other way, as seen there. The circuit is as designed; the preset was taken from the wrong supply.

**Fix.** The loop bench adds one deck, the band decks' circuit with bgr and ldo in place of the ideal supply and
bias sources (VP at VREG/2, as the idle pump holds it before EN_SS, the bank bits at VREG), at the band decks'
crossing, and moves VI by the frequency it finds over K_I. The settling run's oscillator stand-in takes its
frequency, amplitude and tail current from the same deck and tunes on VI and VP against VREG.

**Shown by.** The five decks above, run by hand at ss; the loop bench prints the preset deck's frequency, VREG and
VP, the preset it takes, and the ten-cycle run's free-running error before EN_SS (init_ferr_mhz).
