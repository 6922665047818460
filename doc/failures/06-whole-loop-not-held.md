# 06: the whole transistor loop did not hold lock in 40 cycles at typ

**Seen.** Loop bench at typ, every block on transistors (clean-clone CI run, 64 minutes on one core): the tank ran
8.7 MHz low before EN_SS (init_ferr_mhz -8.73), the preset came out at 617 degrees instead of 45, and the sampled
phase error fell by about 16 degrees a reference cycle, two slips in all, to -29 degrees at the 40th edge:
locked = 0, cycle_slips = 2, freq_err_ppm = 1404, fc_est_mhz = 1.0. Power was 45.1 mW.

**Cause.** Two parts, not yet separated. The preset VI comes from the vco bench's band sweep, whose loads and supply
differ from the whole loop's (regulator transient at start-up, the samplers' kick through vcobuf), which left
8.7 MHz; and the loop's gain is about a quarter of the plan (fc_est 1.0 MHz at pump trim 11 against the 4 MHz that
A_s = 0.19 V/rad predicts), so it pulls that error in slowly.

**Fix.** Both parts are now separated and mended. The 4 fF of tank wire that the top carried and the oscillator
bench left out made the 8.7 MHz (design review of the first loop, L1): the wires moved into the vco, and the vco
bench loads the tank with the real next stages, so the VI it finds gives 6.4 GHz in the whole deck. The bench's
shorter pre-phase then showed the regulator ringing from the start-up (failure note 07), which the kicked tank
removes. The loop gain was not a quarter of plan: fc_est came from a ramp, not a step (L2).

**Shown by.** Loop bench at typ (init_ferr_mhz, locked, freq_err_ppm, cycle_slips); the figures are in the
README's results table.
