# FLL with the divider chain stopped

**Seen.** The first cold start of the logic bench around the real-number plant (design parameters, Icarus) chose
band 3 in SEARCH, and then FLL drove VI from 1.25 V to 3.9 V in 5 µs with the oscillator flat at its band's top.
CENTRE stepped the code three times and the run ended in FAIL with cal_fail.

**Cause.** The meter had been given CNT_EN alone, high only while it counts. CNT_EN is also cml2cmos's enable,
and FBCK for the PFD comes through that chain, so in FLL the PFD saw REF and no feedback and fllpump drove VI up
without end.

**Fix.** CNT_EN is the meter's in SEARCH and CHECK and is held high in FLL, where the chain feeds the PFD. The
meter still sees the chain stopped during its settling, because FLL is left through CENTRE and HANDOVER, where CNT_EN
is low.

**Shown by.** The same cold start locks on band 3 at 14.9 µs, and every count in the logic bench equals the plant
chain's edges (`signoff sim signoff/tally-lock.toml logic`).
