# Band bottom ends were read before the tank had settled

## Seen
With the trimmed loads of note 51, a 5 mA kick and a 1 ns window opening 2 ns after it, the vco bench read every
band's bottom end, VI = 0.63 V, up to 0.32 MHz higher than the bench as it stood before, run at the same corners on
the same machine (0.12 to 0.27 MHz at typ, 0.23 to 0.32 at ss, 0.00 to 0.15 at ff). The top ends and the starting
points of the K_I and K_P decks moved by less than 0.1 MHz, the check point after the VP step by up to 0.17 MHz
(ss).

## Cause
The old figure was the low one. Runs of bands 3 and 7 at typ, VI = 0.63 V, held for 9 ns with the trimmed loads,
read 0.31 to 0.38 MHz above the old bottom ends in every 1 ns window from 3 to 9 ns. The old band decks opened their
window 2 ns after a 200 uA, 50 ps kick, which starts the tank at about 40 mV pp against its 1.07 V, and the tank was
still gaining swing and frequency then. The bottom ends settle more slowly than the points near 6.4 GHz: at VI =
1.25 V the old window read some 0.05 MHz short. We did not isolate why.

## Fix
We keep the new reading. The kick is 5 mA for 50 ps, which starts the tank at about 0.58 V pp. At band 3, VI = 1.25
V, typ, its frequency came within 0.3 MHz of its final reading 0.7 ns sooner than after the old kick. A 10 mA kick
overshoots to 1.19 V pp, and the frequency then settles from above. Band and point decks open their 1 ns window 2 ns
after the kick.

## Shown by
The vco bench at typ, ss and ff with this schedule. Against the mean of the long runs' windows from 4 to 9 ns, the
bottom ends of bands 3 and 7 at typ now read 0.14 and 0.11 MHz low, where the old decks read 0.36 and 0.33 MHz low.
fmin_ghz moved up by 0.22, 0.29 and 0.11 MHz at typ, ss and ff, and overlap_min_pct down by 0.19, 0.22 and 0.10
points, all far inside their limits.
