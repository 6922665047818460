# The CML swing followed the PTAT bias

## Seen
The tap bench's circuit with bgr on transistors feeding the tails, as the top does, on the blocks of 86daf0b
(hand-run deck, VREG at 2.55 / 2.5 / 2.45 V for ff / typ / ss, 150 fF a spine line):

| corner | div2q tail (mA) | spine driver tail (mA) | div2q swing (mV pp) | spine swing (mV pp) | largest Vbc (V) | least Vce (V) |
|---|---|---|---|---|---|---|
| ff | 0.872 | 1.814 | 283 | 246 | 0.344 | 0.530 |
| typ | 1.013 | 2.091 | 349 | 311 | 0.426 | 0.402 |
| ss | 1.222 | 2.512 | 438 | 407 | 0.536 | 0.224 |

The largest Vbc was on div2q's dummy tap (XQ15, XQ16), and at ss the spine buffer's input pair reached 0.435 V and
div2q's track pairs a Vce of 0.23 V.

## Cause
The tails took bgr's PTAT currents (kT/q ln 8 over an rppd) into rppd loads, so the swing went with absolute
temperature, and the hot slow corner also has the most current.

## Fix
bgr forces VBG across R_ref, 40 series units of div2q's load rppd (w=2u l=2.1u), with a small amplifier and an NMOS
follower, and mirrors the current out to div2q, both spinebufs and both div2h on sg13_hv PMOS. Each load keeps its
ratio to R_ref over the sheet and head resistance and their temperature coefficients, so the swing is a fixed
fraction of VBG. IB0 (the vco), IB4 and IB5 (the pumps) stay PTAT.

## Shown by
The tap bench at ff / typ / ss: spine swing 303.5 / 301.4 / 298.7 mV, div2q swing 339 / 340 / 338 mV pp, tails
1.076 / 0.982 / 0.902 mA (div2q) and 2.234 / 2.028 / 1.850 mA (spine driver), largest Vbc 0.326 / 0.325 / 0.322 V.
