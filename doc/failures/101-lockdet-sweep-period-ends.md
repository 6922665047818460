# 101: the sweep's first count lost or doubled CMP rises at a period's ends

**Seen.** The first record of the lockdet sweep (decks of commit d5d62cd) counted the CMP rises in [begin, stop),
from the nominal edge of a period's first sample to that of the next period's first. At ss the 8.33 MHz beat at
offset 1 read no rise at all, although CMP fell once in the period: one rise came 0.25 ns before begin and the next
4.76 ns after the last edge. Moving the window back by half a sample repaired that case and lost the rise of two
others at typ (12.5 MHz at offset 0 and 20 MHz at offset 0.5), whose rises came 3.3 and 2.8 ns after their edge.

**Cause.** On a sample near the trip the comparator decides anywhere in the hold, from 0.01 to 4.8 ns after the
edge, and a period's ends follow a jump of the carrier's phase. Where the beat's crossing falls at an end, the rise
of the last sample and that of the settling sample before the first one are not the same event, so a window of one
period can hold it once, twice or not at all.

**Fix.** A rise goes to the last nominal edge before it. Where a rise lies within a sample of either end of a whole
period, inside or out, the period counts its falls, which lie half a period away; a periodic train has as many of
each. The sweep's decks were not changed, so their waveforms were read again by the corrected code (bench/lockdet.py
`--reuse`, which checks that each saved deck is the one the code writes) and the record rewritten. Every case now
reads one transition a period, or two where CMP glitches (failure note 100). A better cure is to start each period
at the beat's trough, which needs the lock phase before the decks are written, and was not built.

**Shown by.** `doc/lockdet-sweep.md` at typ, ss and ff, and the unit tests of period_transitions.
