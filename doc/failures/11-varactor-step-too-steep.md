# 11: integral varactor tunes over a third of the VI window

**Seen.** With one integral varactor (gates on the tank, channel on VI), a scratch run of the vco bench at typ
measured band 4 at 6.292, 6.296, 6.308, 6.412 and 6.472 GHz for VI = 0.5, 0.875, 1.25, 1.625 and 2.0 V:
16 MHz of tuning below 1.25 V and 165 MHz above. K_I at the 6.4 GHz point was 392 MHz/V against 31 MHz/V for K_P,
a ratio of 1/13.

**Cause.** An inversion NMOS varactor changes its capacitance over about 0.3 V, centred 0.95 V under its gate, and
its gate sits at VREG, so the whole step fell at VI 1.4-1.7 V. The tank swing widens it only by its own amplitude.
The P varactor at VP = 1.25 V sat on the flat shoulder of the same curve.

**Fix.** The integral varactor is split into three equal segments whose gates sit at VREG and, through 300 fF
cap_cmim couplers and 20 kohm rppd, at taps 0.45 V and 0.9 V lower, so the steps fall at VI 1.55, 1.1 and
0.65 V. The proportional varactor has two segments (VREG and the first tap), which keeps K_P flat around 1.25 V.

**Shown by.** `signoff sim signoff/tally-lock.toml vco --corner typ`: band 3 at 6.308, 6.348, 6.403, 6.464 and
6.491 GHz over the same VI points; ki_mhz_per_v 161, kp_mhz_per_v 39.8 (ratio 0.25).
