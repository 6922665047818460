# div2q's tap saturated harder than its latches

## Seen
A hand-run deck of the tap bench's circuit with the tails on VBG/R gave a flat spine swing, but its largest Vbc
was 0.411 / 0.397 / 0.418 V at typ / ss / ff, on the dummy tap (XQ15, XQ16) and the tap (XQ13, XQ14), against
0.32 V on every latch device.

## Cause
The tap pair's bases sit on div2q's outputs, which rise to VREG, while its 1.33 kohm loads swing 0.4 V at 0.3 mA
below VREG, so Vbc reaches the full 0.4 V.

## Fix
The tap and dummy loads are 1 kohm (w=0.5u l=1.7u), a 0.3 V swing, the level of div2h's own outputs that the
second div2h already takes.

## Shown by
The tap bench at typ / ss / ff: largest Vbc 0.325 / 0.322 / 0.326 V, now on the spine buffer's input pair; the
divchain bench counts exactly at 7.2 and 5.8 GHz at every corner.
