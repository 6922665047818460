# 06: the whole transistor loop did not hold lock in 40 cycles at typ

**Seen.** Loop bench at typ, every block on transistors (clean-clone CI run, 64 minutes on one core): the tank ran
8.7 MHz low before EN_SS (init_ferr_mhz -8.73), the preset came out at 617 degrees instead of 45, and the sampled
phase error fell by about 16 degrees a reference cycle, two slips in all, to -29 degrees at the 40th edge:
locked = 0, cycle_slips = 2, freq_err_ppm = 1404, fc_est_mhz = 1.0. Power was 45.1 mW.

**Cause.** Two parts, not yet separated. The preset VI comes from the vco bench's band sweep, whose loads and supply
differ from the whole loop's (regulator transient at start-up, the samplers' kick through vcobuf), which left
8.7 MHz; and the loop's gain is about a quarter of the plan (fc_est 1.0 MHz at pump trim 11 against the 4 MHz that
A_s = 0.19 V/rad predicts), so it pulls that error in slowly.

**Fix.** Open. Next: measure the free-running frequency in the whole deck and correct VI from it, recalibrate the
REF delay for the preset (607.9 ps would give 45 degrees), and measure A_s and G_P in the loop itself.
