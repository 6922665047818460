# div2h draws over 1 mA at ff

## Seen
The divchain bench at ff (schematic, 7.2 GHz in) counted exactly, but printed `idiv2h_ma = 1.0096` and
`idiv2h2_ma = 1.0094`, over the 1 mA that the second div2h may draw. At typ the same cell drew 0.88 mA and at
ss 0.75 mA.

## Cause
div2h biases itself from VREG. Its one 50 uA branch runs from VREG through the clock-bias diode, the reference
rppd and the tail diode, so the reference current is (VREG - Vbe - Vgs) / R. At -40 C the rppd is at its
low corner and the cold Vbe and Vgs only partly cancel it, so the branch gave 56 uA and the two 9-unit tails
0.5 mA each. The first cut had been sized to 50 uA at typ with no margin to the 1 mA limit.

## Fix
The reference rppd went from 22 um to 24 um (11.6 to 12.6 kohm), which sets 45 uA at typ and leaves the ff
current under 1 mA. The latch swing falls to about 0.28 V, which the next div2h and cml2cmos still resolve.

## Shown by
divchain at typ, ss and ff after the change (see the figures of that run).
