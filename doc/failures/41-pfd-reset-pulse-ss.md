# pfd reset pulse too long at ss

## Seen
pump bench at ss (schematic): `pfd_reset_ps = 248.138`, over the 200 ps limit. The same cell gives 177.995 ps at
typ and 130.326 ps at ff.

## Cause
The pulse is made of gate delays alone (the reset NAND pair, the flop's output NOR and the output buffers), and
sg13_lv gate delay spreads by about 1.9 times from ff to ss. The first cut was centred at typ with no room for that
spread at the slow end, and the master pull-down of note 40 added load to RST.

## Fix
Most of the pulse now comes from an RC delay between the two reset NANDs: R_D is rhigh (0.5/1 um, 3.6 kohm) and C_D a
1.3 um cmim plus the RST gate's input. rhigh and cmim move to 0.79 and 1.09 of typ from ff to ss, where rppd with cmim
moves to 0.81 and 1.23, so rhigh was used. The gate part was shortened: the RST NAND has a 5 um pull-up, the flops'
RST-gated NOR devices went to 1.5 um (PMOS, less load on RST) and 2 um (NMOS, QU and QD fall 40 ps after RST), and the
first NAND has two NMOS stacks in opposite order so that UP and DN end together at zero phase difference. The pulse
now spreads 1.4 times from ff to ss. Notes 46 and 47 record the two cuts of this fix that failed.

## Shown by
pump bench (schematic, one worker, about 1 minute a corner): `pfd_reset_ps` = 132.192, 153.513 and 107.818 ps at typ,
ss and ff; `pfd_small_ps` (V 20 ps late) = 25.96, 27.88 and 25.41 ps; `pfd_off_pulses` = 0 at all three. A hand-run
deck of the same cell with V and R together gave pulses of 151.7, 184.5 and 120.8 ps at typ, ss and ff, so the widest
pulse, at zero phase difference, also stays inside 100-200 ps.
