# 154: PG rose with VREG at 70 %

**Seen.** In copies of the ldo bench's start-up deck (147 ohm load, note 153) PG rose while VREG was still well
under 90 % of 2.5 V:

| corner | PG rises | VREG there | VREG reaches 2.25 V |
|---|---|---|---|
| ss | 2.92 us | 1.76 V | 4.29 us |
| typ | 2.58 us | 1.72 V | 4.01 us |
| ff | 2.21 us | 1.70 V | 3.44 us |

The block before note 152 behaved alike (2.63 us at 1.73 V at typ).

**Cause.** The comparator's reference was VBGF, which rises through the reference filter's 1 us time constant. The
loop holds VREG at 2.08·VBGF and so PGT at 1.11·VBGF, above VBGF, as soon as it regulates. PG reported that VREG
followed a reference that was still rising, not that VREG was above 2.25 V. The sequencer then started BIAS and PRE
with VREG some 0.5 V low.

**Fix.** XMC2's gate is on VBG, ahead of the filter. The ldo bench prints VREG at PG's first rise (pg_vreg_v), with
the project's own row ldo_pg_level of at least 2.2 V (the 90 % threshold less 2 % for the comparator).

**Shown by.** ldo bench at typ, ss and ff: PG rises at 3.97 / 4.35 / 3.34 us with VREG at 2.241 / 2.260 / 2.228 V.
The model takes VREG as regulated from PG (its ldo_pg_delay from this deck), so every cold start of the model starts
its BIAS step some 1.1 to 1.4 us later than before.
