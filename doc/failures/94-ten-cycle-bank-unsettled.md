# 94: with one CTRL write the bank had not settled at EN_SS

**Seen.** Loop bench at typ, ten-cycle run with one CTRL write (override band, warm start and enable together), pump
trim 01, preset VI 1.3192 V, REF delay 534.7 ps: the run held (320 tank cycles, the right sign, errors within 21.3
degrees of the lock point, 44.65 mW), but init_ferr_mhz read −6.33 MHz against loop_init_ferr's ±1 MHz. At ss the
same run read +1.53 MHz. In 1 ns windows of the ss run the tank sat on code 4 (106.5 MHz low) until 42.5 ns, rang
to +77 MHz as the bank took code 3, and crept back from −16.5 MHz at 45.5 ns to −1.3 MHz at 51.5 ns, with EN_SS at
51.4 ns.

**Cause.** With the enable in the same write, the logic drives the override code only from the LDO state, one logic
cycle before WARM raises EN_SS, so the bank had 9 ns to settle and the tail of its switch, some 2.4 ns a time
constant, filled the 1.5 reference cycles over which the free-running error is read.

**Fix.** The ten-cycle run takes the whole deck's two writes again, the override code one logic cycle ahead of the
enable, so that the bank settles for two logic cycles and EN_SS rises at the sixth logic edge. The run is 10 ns
longer, some 190 CPU seconds. The settling run keeps the single write, since its oscillator stand-in ignores the
bank.

**Shown by.** The ten-cycle runs above and their tank windows; the loop bench prints init_ferr_mhz.
