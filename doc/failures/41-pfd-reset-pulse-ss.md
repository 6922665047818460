# pfd reset pulse too long at ss

## Seen
pump bench at ss (schematic): `pfd_reset_ps = 248.138`, over the 200 ps limit. The same cell gives 177.995 ps at
typ and 130.326 ps at ff.

## Cause
The pulse is made of gate delays alone (the reset NAND pair, the flop's output NOR and the output buffers), and
sg13_lv gate delay spreads by about 1.9 times from ff to ss. The first cut was centred at typ with no room for that
spread at the slow end, and the master pull-down of note 40 added load to RST.

## Fix
Not done in this round. The plan is a shorter gate path (one NAND from the flops' outputs to RST, a larger RST
driver) with part of the pulse taken from an rppd-cmim delay, which spreads by about 1.5 times from ff to ss. That
gives about 110, 150 and 190 ps at ff, typ and ss.

## Shown by
Open: pump bench at ss and ff once the change is made.
