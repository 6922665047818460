# A half unit of fixed capacitance did not move band 3 the way it was meant to

## Seen
With the bases AC-coupled and 215 fixed MOS units a side, the vco bench at typ put 6.4 GHz on band 3 at VI 1.279 V.
Taking half a unit out (214 units and one of half the width) was meant to bring it to 1.25 V, and the next run read
1.285 V.

## Cause
The same step added the base nodes' wire loads (3 fF a side), which reach the tank almost whole through the
0.3 pF coupling caps, and took out a 1 pF bypass on the bias node. The wires outweighed the half unit.

## Fix
214 whole units a side and no half unit, with the wire loads kept.

## Shown by
The vco bench at typ: vi_6g4_v = 1.250 V.
