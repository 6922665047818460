# div2h on a full CML unit drew over 1 mA at ff

## Seen
The first hand-run deck of the tap bench's circuit on the VBG/R bias, with IB6 and IB7 the same size as the other
CML outputs, gave the first div2h a master tail of 0.480 mA at ff. With both tails and the 50 uA of its clock bias,
the second div2h would draw some 1.01 mA at 1.6 GHz, over its 1 mA.

## Cause
A VBG/R unit rises where the rppd is at its low corner (53.6 uA at ff against 49.0 uA at typ), which is what keeps
the swing flat. div2h's nine-unit tails had been sized for its own 45 uA reference at typ.

## Fix
IB6 and IB7 are 0.9 of the CML unit (14.4 um against 16 um), 44 uA at typ, as div2h's reference was before.

## Shown by
The divchain bench: the second div2h draws 0.85 / 0.78 / 0.93 mA at typ / ss / ff, and every count is exact.
