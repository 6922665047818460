# 174: the bandwidth row was missed at ff, and a pump gain set by R_D alone cannot keep both margin rows

**Seen.** The model bench at typ, ss and ff on 9e5c8fa (`signoff sim ... model`, schematic):

| corner | A_s | loop gain A_s G_P R_P K_P | bandwidth over the points | least phase margin | gain_scale window |
|---|---|---|---|---|---|
| typ | 0.1946 V/rad | 4.587 MHz/rad | 5.99 to 6.59 MHz | 70.7 deg | 0.588 to 1.081 |
| ss | 0.1407 V/rad | 3.117 MHz/rad | 3.81 to 4.22 MHz | 73.3 deg | 0.881 to 1.598 |
| ff | 0.2303 V/rad | 5.689 MHz/rad | 7.88 to 8.47 MHz | 69.1 deg | 0.500 to 0.864 |

At ff band 3 at its preset VI read 8.47 MHz, over the specification's 8 MHz, and every ff point was over
bw_margin_hi. The ff to ss ratio of the loop gain is 1.83.

**Cause.** The loop gain's spread is A_s's (failure notes 169 and 171). A factor on G_P and G_I that keeps the
margin rows must lie at or above 0.881 at ss and at or below 0.864 at ff, which no factor common to all corners does.

**Fix.** gmpump's R_D is 45.5 um long (some 24 kohm) in place of 37 um. G_P at the gmpump deck's bias falls to
0.872 / 0.873 / 0.872 of its value at typ / ss / ff (70.89 / 62.00 / 80.12 uA/V), which leaves the bandwidth some
9 % inside either limit. R_D against 2/gm is near 2 to 1, so the longer resistor does not widen the
spread, and the pair's linear range rises to about 0.6 V. The margin rows are still missed at ss and ff by 0.4 and
1.5 %. Failure notes 175 and 176 record the attempts to narrow the spread itself.

The input-referred offset of the pump's outputs rises by the same 1/0.87 in volts. The pump's outputs, mirrors and
trim are unchanged.

**Shown by.** The model bench at typ, ss and ff on this change:

| corner | G_P R_P | loop gain | bandwidth over the points | least phase margin | gain_scale window | CPU |
|---|---|---|---|---|---|---|
| typ | 0.5236 | 4.022 MHz/rad | 5.13 to 5.71 MHz | 70.8 deg | 0.671 to 1.233 | 457 s |
| ss | 0.5132 | 2.735 MHz/rad | 3.29 to 3.69 MHz | 73.2 deg | 1.004 to 1.600 | 486 s |
| ff | 0.5281 | 4.988 MHz/rad | 6.74 to 7.31 MHz | 69.3 deg | 0.508 to 0.986 | 541 s |

Lock time (17.3 / 18.3 / 16.2 us) and the six scenarios are as before.
The pump bench at typ, ss and ff on this change meets its ten rows: turn-on +0.26 / +0.24 / +0.50 deg and
−5.1 / −3.1 / −9.3 kHz, gmpump leakage at most 0.136 nA (ss), and the input-referred offset at 0.5 V out is
17.6 / 17.7 / 17.0 mV.
