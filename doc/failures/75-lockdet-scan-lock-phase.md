# 75: the scans' in-lock phase missed the banks' zero

**Seen.** The lockdet bench defines lock as the carrier phase at which the mean of sspd's two banks' held samples is
zero. Its quiet deck ran at the phase that two scan decks fitted, -0.917 rad at typ, -0.525 rad at ss and 3.145 rad
at ff. Read from that deck's waveforms of the clean-clone CI run (schematic), the banks held 3.9 and 22.4 mV at typ
after 100 ns in lock, a mean of +13 mV, and 14.7 and 31.5 mV at ff, a mean of +23 mV. At ss they held -9.0 and
7.2 mV. The quiet row thus ran 0.07 rad off lock at typ and 0.10 rad off at ff, and the replica's in-lock sample
(lock_sample_mv) was read there.

**Cause.** Each scan fits a sinusoid to the held samples over 112 degrees of phase on one side of phase 0. The held
characteristic is not a sinusoid (it flattens towards its peaks), and the scan above 6.4 GHz never reaches the lock
point, so the fitted zero depends on the arc. Refitting the same typ samples over scan cycles 4 to 14 instead of 4
to 24 moved the in-lock phase from -0.917 to -0.878 rad and A_s from 0.190 to 0.197 V/rad. The mean of the two scans
cancels their lag, not this.

**Fix.** The bench finds lock in one deck. An ideal loop holds each of sspd's banks on an ideal capacitor, turns the
carrier by the angle of a quadrature pair of samples taken in the first 10 ns, and then integrates the sum of both
holds until RST falls. The quiet stretch, the kicked sample and a 0.2 rad step for A_s all follow at that fixed
phase, and the bench fails if the banks' mean at the end of the quiet stretch is more than 0.04 rad from zero. A_s
is now the step's local slope at lock.

**Shown by.** The lockdet bench at typ, ss and ff (schematic, commit of this note). The loop opens at -1.005,
-0.548 and 3.050 rad, against the scans' -0.917, -0.525 and 3.145 rad, and leaves the banks' mean -0.017, -0.028 and
-0.002 rad from zero at the end of the quiet stretch. The replica's in-lock sample (lock_sample_mv) reads 12.7 / 10.2
/ 14.6 mV instead of 30.0 / 13.2 / 39.7 mV, and A_s 0.188 / 0.123 / 0.246 V/rad instead of 0.190 / 0.122 /
0.228 V/rad. lock_toggles stays 0 at every corner.
