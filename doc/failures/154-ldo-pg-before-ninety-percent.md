# 154: PG rises with VREG at 70 % (open)

**Seen.** In copies of the ldo bench's start-up deck (147 ohm load, note 153) PG rises while VREG is still well
under 90 % of 2.5 V:

| corner | PG rises | VREG there | VREG reaches 2.25 V |
|---|---|---|---|
| ss | 2.92 us | 1.76 V | 4.29 us |
| typ | 2.58 us | 1.72 V | 4.01 us |
| ff | 2.21 us | 1.70 V | 3.44 us |

The block before note 152 behaves alike (2.63 us at 1.73 V at typ).

**Cause.** The comparator's reference is VBGF, which rises through the reference filter's 1 us time constant. The
loop holds VREG at 2.08·VBGF and so PGT at 1.11·VBGF, above VBGF, as soon as it regulates. PG reports that VREG
follows a reference that is still rising, not that VREG is above 2.25 V.

**Fix (not made).** XMC2's gate on VBG in place of VBGF. A copy of the start-up deck at ss with that change gives
PG at 4.35 us with VREG at 2.26 V. The model takes VREG as regulated from PG (ldo_pg_delay), so the change would move
every lock time of the model by about 1.4 us, and it is left open. Today VREG reaches 90 % some 1.4 us after PG,
after the sequencer's 1 us BIAS step and before the first search count, which waits 2 us.
