# 14: a VI step is not settled 1 ns later

## Seen
The vco bench was to measure each point of a staircase deck 1 ns after its VI or VP step. A probe deck with the real
loads (band 3, typ, VP 1.25 V, 1.5 ns windows) started at VI = 1.0 V from its operating point, at 6351.30 MHz, and
stepped to 1.32 V. The tank read 6397.10 MHz 1 ns after the step and 6398.29 MHz 11 ns after it, against
6399.54 MHz in a deck started at 1.32 V: 2.4 MHz short, 5 % of the step's change, and still 1.25 MHz short after
11 ns. A VP step from 1.25 to 1.15 V read 0.22 MHz high, so that K_P from a staircase came out 2.2 % low. The step
from 0.63 to 1.87 V read only 0.11 MHz low.

## Cause
The tap segments of the integral varactor have their gates on 300 fF coupling caps, biased from T1 and T2 through
20 kohm. A VI step drags a gate along through the varactor's own capacitance, and the gate returns to its tap with a
time constant of some 7 ns, longer where the 1 pF tap caps take part. Until then the segment tunes by less than the
step. At 1.87 V these segments have finished their C-V step, so the gates' error hardly moves the frequency there.
The proportional varactor's tap segment (90 fF, 20 kohm) does the same on VP, faster.

The loop's planned crossover, about 4 MHz, lies far below the 20 MHz of this time constant, so the settled gains
are the ones it works with, and the bench must measure settled points.

## Fix
In the bench only. Staircase decks serve where the error does no harm: each band's top end after its bottom end,
the coarse sweep, whose crossing only places the fine points, and the check point at the refined crossing, taken
after a 0.1 V step of VP (0.05 MHz). The two K_I points and the two K_P points (VP at 1.25 +- 0.1 V) each start
their own deck from their operating point.

## Shown by
`signoff sim` of the vco bench with the real loads, one worker. At typ the K_I decks at 1.2732 and 1.3732 V read
6392.1 and 6407.7 MHz, and the check at the refined VI, 1.3239 V, reads 6400.0 MHz; K_I is 155.4 MHz/V and K_P
40.6 MHz/V. At ss the check reads 6399.9 MHz at 1.1045 V.
