# 10: no band of the vco reaches 6.4 GHz

**Seen.** First cut of the vco with 0.9 pF of fixed MOS capacitance a side, in a scratch run of the vco bench at
typ with div2q on the tank: band 7 at VI = 0.5 V ran at 6.43 GHz and band 0 at 7.36 GHz, so no band held 6.4 GHz
and the bench stopped ("no band holds 6.4 GHz at typ").

**Cause.** The tank was sized for 6.4 GHz without the loads: div2q's clock input, vcobuf and the bank's off
capacitance add about 100 fF a side, and the 0.8 nH coil needs about 1.55 pF a side at 6.4 GHz.

**Fix.** The fixed capacitance went to 215 units (1.07 pF a side) and the bank's unit cap from 55 to 60 fF so that
the steps stay near 100 MHz at the lower frequency. Band 3 now gives 6.4 GHz at VI = 1.24 V.

**Shown by.** `signoff sim signoff/tally-lock.toml vco --corner typ`: fmin_ghz 5.951, fmax_ghz 6.830,
band_6g4 3, vi_6g4_v 1.235.
