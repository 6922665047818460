# Straight-line zero crossings beat against the 3 ps grid

## Seen
Period by period, a steady tank at typ (band 3, VI 1.25 V) read as a sawtooth from 0.1 to 0.9 MHz above 6388 MHz
that repeated every six cycles, when the crossings were placed by a straight line between samples. Windows of 1 ns
read the same tank anywhere from 6388.40 to 6388.50 MHz. At typ the old K_P decks' 1.35 V point read 0.069 MHz high
on this account, 0.8 % of K_P.

## Cause
A 6.4 GHz period is 52.17 steps of 3 ps, so the sample grid slides by a sixth of a step each cycle. The straight
line misplaces each crossing by an amount that depends on where the samples fall, and a window of 6 to 10 cycles
does not span a whole number of those six-cycle beats. After a VI step the periods also alternate by up to 0.2 MHz,
as div2q loads the tank differently on alternate cycles.

## Fix
Each crossing is placed on the cubic through the two samples either side of it, and the frequency is taken over an
even number of periods.

## Shown by
Unit tests. A sine with 20 % second harmonic on the 3 ps grid reads within 1e-6 over 1 ns, at least ten times closer
than the straight line, and alternating periods read their mean over an even count. The decks of the vco bench as it
stood before notes 51 and 52, run at each corner and read again with the cubic, moved by at most 0.070, 0.053 and
0.078 MHz at typ, ss and ff.
