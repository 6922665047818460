# 22: PG high while VDDH is still down

**Seen.** First run of the start-up deck of `signoff sim signoff/tally-lock.toml ldo --corner typ`: pg_delay_us
0.0013, so PG rose at the start of the VDDH ramp.

**Cause.** PG's output inverter ran from VDD, which is up first. With VDDH at 0 the comparator output sat near 0 V,
so the inverter's PMOS was on and drove PG to VDD before the regulator existed.

**Fix.** The pull-up is fed through an hv NMOS whose gate is VREG, so it passes VDD only once VREG is up, and a weak
long NMOS keeper holds PG low while both are off.

**Shown by.** The same bench: pg_delay_us 2.51 (typ), 2.75 (ss), 2.20 (ff) from the start of a 1 us VDDH ramp.
