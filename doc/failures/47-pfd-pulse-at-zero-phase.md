# pfd pulse widest at zero phase difference

## Seen
Hand-run pfd decks at ss with the cut of note 41 sized for 143 ps at typ (NAND stacks of 1.5 um, C_D 1.2 um): with V
200 ps late the DN pulse was 172.2 ps, but with R and V together both pulses were 199.6 ps, at the limit. A run with V
5 ps late stopped on a time step at 6 ns; the first-round cell does the same in that deck.

## Cause
When both flops set at once, the reset NAND's two NMOS stacks both start from off, and the NAND is 14 ps slower than
when one input was already high. The time-step stop is the bench's: the two pulse sources put break points 5 ps
apart, which the simulator cannot step between.

## Fix
The NAND's NMOS went to 2 um, which cuts that difference, and C_D to 1.3 um, which centres the range between the
narrowest pulse (V 200 ps late at ff) and the widest (zero phase difference at ss). The pump bench's small-phase run
uses 20 ps, well clear of the sources' break points.

## Shown by
Hand-run decks with the final sizes: 107.8 ps (ff, V 200 ps late) to 184.5 ps (ss, R and V together). pump bench at
typ, ss and ff: `pfd_reset_ps` = 132.192, 153.513 and 107.818 ps.
