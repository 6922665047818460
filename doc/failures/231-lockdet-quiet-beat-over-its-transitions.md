# 231: CI ran the whole 8.33 MHz period to bound a count that two arcs bound

**Seen.** CI's lockdet bench ran the 8.33 MHz beat's worst case over a whole period with two settling samples,
135 ns of its 313 ns 6.4 GHz deck (some 53,000 of 122,707 iterations at typ on c418e99), because only a whole
period bounded the count from above. That reason dates from the continuous comparator, which near its trip raised
CMP twice on one sample at a bank handover (failure notes 74 and 100) and whose rises at a period's ends could be
seen twice or not at all (failure note 101).

**Cause.** lockdet now latches one decision a sample and CMP is the XOR of the two decision flops, so CMP and g move
at most once a sample, and only where a sample's decision differs from the one before (failure note 156). A
decision changes only on a sample near a trip level, which the 8.33 MHz beat passes twice a period, rising and
falling. The whole periods of CI's worst case at each corner on c418e99 (signoff sim, schematic) show it:

| corner | g rose after sample (its held sample, the one before) | g fell after sample (its held sample, the one before) | outside the two arcs |
|---|---|---|---|
| typ | 22 (98.4 mV, 69.8 mV) | 7 (38.5 mV, 101.4 mV) | the high stretch at 129.0 mV or more, the low at 6.1 mV or less |
| ss | 0 (85.0 mV, 32.2 mV) | 10 (-6.3 mV, 46.4 mV) | at 65.3 mV or more, at 12.7 mV or less |
| ff | 14 (133.9 mV, 72.5 mV) | 23 (56.2 mV, 97.3 mV) | at 153.5 mV or more, at 29.6 mV or less |

Every sample outside the three samples around each transition lies 19 mV or more beyond a sample inside them that
took the same decision, so no decision there can change. The sweep's record shows one rise and one fall of g a
period for every 8.33 MHz case at every corner.

**Fix.** The sweep records each case's first fall of g beside its first rise, and the worst case's fall where its
period held one rise. CI runs the 8.33 MHz beat over the arcs of the sweep's rise and fall (ARC_BEFORE and
ARC_AFTER around each, ARC_SETTLE before), counts the rises of both over the logic's window, and fails unless the
rise arc holds a rise and the fall arc a fall, since a transition outside them would leave the period unbounded.
Without a recorded fall it runs the whole period as before. The held common mode is then read over every beat case,
and the sampling skew and the 8.33 MHz fit's A_s, which need a whole period and feed no row, are printed by the
sweep only.

Run by hand on c418e99's record (schematic, T_vco/16), CI's deck with the arcs took 87,484 iterations at typ and
95,191 at ff against 122,707 and 132,873, and gave the same toggles a window for every beat: 14 to 15 at 8.33 MHz
(rise after 22 at typ and 14 at ff, the fall arc with a fall and no rise), 16 to 17, 21 to 22 and 33 to 34.

**Shown by.** `make lockdet-sweep` at typ, ss and ff on e6d2280 and the lockdet bench on its records (953e309,
signoff sim, schematic). In the sweep every case of every beat at every corner gives one g rise a period. CI's arcs
give the 8.33 MHz beat 14 to 15 toggles a window at every corner, its rise after the sweep's sample (22 at typ, 0 at
ss, 13 at ff) and a fall in the fall arc with no rise. At ss the 20 MHz beat rose one sample after the sweep's and
the 12.5 MHz beat one sample before it, both inside their arcs, so the arcs keep a sample on either side.
