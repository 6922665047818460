# Band bottom ends were read before the tank had settled

## Seen
With the trimmed loads of note 51, a first cut of the shorter schedule (window 2 ns after the kick, 1 ns long) read
every band's bottom end, VI = 0.63 V, 0.12 to 0.32 MHz higher than the vco bench of the last CI run, at all three
corners. The top ends and the K_I and K_P decks moved by less than 0.1 MHz.

## Cause
The old figure was the low one. Runs of bands 3 and 7 at typ, VI = 0.63 V, held for 9 ns with the trimmed loads,
read 0.31 to 0.38 MHz above the old bottom ends in every 1 ns window from 3 to 9 ns. The old band decks opened their
window 2 ns after a 200 uA, 50 ps kick. That kick starts the tank at about 40 mV pp against its 1.07 V, and the tank
is still gaining swing and frequency 2 ns later. At VI = 0.63 V the integral varactor's segments sit in their C-V
step, so the frequency follows the swing most steeply there, and the bottom ends carried most of the error.

## Fix
The kick is 5 mA for 50 ps, which starts the tank at about 0.58 V pp. At band 3, VI = 1.25 V, typ, its frequency
came within 0.3 MHz of its final reading 0.7 ns sooner than after the old kick. A 10 mA kick overshoots to 1.19 V
pp, and the frequency then settles from above. Band and point decks open their 1 ns window 2 ns after the kick.

## Shown by
The vco bench at typ, ss and ff with this schedule. Against the mean of the long runs' windows from 4 to 9 ns, the
bottom ends of bands 3 and 7 at typ now read 0.14 and 0.11 MHz low, where the old decks read 0.36 and 0.33 MHz low.
fmin_ghz moved up by 0.22, 0.29 and 0.11 MHz at typ, ss and ff, and overlap_min_pct down by 0.19, 0.22 and 0.10
points, all far inside their limits.
