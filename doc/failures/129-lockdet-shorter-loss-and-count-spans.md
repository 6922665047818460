# 129: shorter spans before the loss and the count leave the lockdet bench over its 5 CPU minutes

**Seen.** After the warm start of failure note 128 the lockdet bench took 384 / 394 / 444 CPU s at typ / ss / ff
(signoff sim, schematic, one worker, with other runs sharing the machine), 172 s of it at typ in the count and loss
decks, whose spans before the event that their rows judge are longer than those rows need. refstop ran 24
reference cycles before REF stopped, refhigh 8. The count deck released RST at 20 ns and its first toggle came 28 ns
later at typ, so the sixteenth came 778 ns after RST, and the deck ran on to 835 ns.

**Tried.** refstop now runs 12 reference cycles before the stop. That is 60 ns with the reference running, 2.5 times
refdet's 24 ns timer, in which the 37 MHz tone, the 3.17 GHz tone and the 50 MHz ripple each pass through every phase
against REF's edges at least once (refhigh keeps its 8 cycles).

CI's count deck also had its beat brought forward. The sweep recorded its count deck's first toggle after RST, and
CI turned the carrier's phase by -2 pi f_beat T_ref for each sample by which it brought the beat forward, in whole
pairs of samples so that each bank kept its own samples of the beat, until the first toggle came 3 to 13 ns after
RST; the deck stopped 10 ns after the sixteenth toggle was due (788 ns in place of 835 ns at typ). At typ and ss it
counted 16 to FLAG in 101 and 98 s (54,542 and 55,161 iterations). At ff (commit a522cb6) it stopped at 726.9 ns,
on the fifteenth toggle, with timestep too small in vcobuf's transistor x0.xqn after 99,592 iterations and 105 s,
where the sweep's deck on the same carrier at phase 0 had run through. A retry would cost more than the 6 s it
saves, so CI's count deck is the sweep's again.

The decks that did not change were read again from the earlier sweep runs (bench/lockdet.py --reuse, which now
runs a deck whose text changed and takes the others), so the records of typ, ss and ff on 729d1ff hold the same
cases and warm starts as in failure note 128.

| corner | commit | bench CPU | ci | count | refstop | refhigh |
|---|---|---|---|---|---|---|
| typ | 0ec6295 (failure note 128) | 384 s | 206 s | 107 s | 42 s (18,197 iterations) | 23 s |
| typ | 729d1ff | 341 s | 184 s (108,603) | 107 s (57,606) | 21 s (11,523) | 25 s |
| ss | 0ec6295 (failure note 128) | 394 s | 211 s | 105 s | 46 s (17,090) | 26 s |
| ss | 729d1ff | 333 s | 178 s (105,280) | 104 s (58,184) | 24 s (10,961) | 22 s |
| ff | 0ec6295 (failure note 128) | 444 s | 265 s | 115 s | 38 s (18,569) | 20 s |
| ff | 729d1ff | 374 s | 221 s (123,392) | 99 s (55,468) | 25 s (11,784) | 23 s |

Every row is met at every corner with the figures of failure note 128, but refdet_flag_ns, now 23.78, 27.76 and 17.99
ns at typ, ss and ff (23.77, 27.75 and 17.98 ns after 24 cycles). The CPU seconds of one deck move by a tenth with
the load on the machine (the 6.4 GHz deck at typ took 206 s and 184 s for the same 108,603 iterations), so most of
the 43 s between the two runs at typ is the load. The iterations are the firmer figure: 187,160, 183,504 and 200,178
at typ, ss and ff, against 193,834, 189,633 and 206,963 after failure note 128 and 217,595 at typ before it.

**Cause.** These spans were a small part of the cost. At typ the bench still needs about 187,000 Newton iterations,
some 330 to 355 s at the 1.75 to 1.9 ms an iteration measured on this machine, and failure note 128 gives where they
go. No span that a row needs can be cut further without changing what the row shows. These choices, each of which
changes what a row shows, would together bring it under 300 s (the saving of each at typ):

- the 8.33 MHz beat over the samples that can come near the trip (about 14 of its 24 with their settling samples),
  about 37 s, which bounds its count from above only with the sweep's whole periods behind it;
- the quiet stretch over 30 ns after RST in place of 60 ns, about 22 s;
- the count to FLAG on a faster aliased beat, about 50 s for 40 MHz, which is no longer the 20 MHz of the count row;
- the loss decks on an 80 ps step, which puts four points on a cycle of the 3.17 GHz tone, about 20 s.
