# 129: shorter spans before the loss and the count leave the lockdet bench over its 5 CPU minutes

**Seen.** After the warm start of failure note 128 the lockdet bench at typ took 384 CPU s (signoff sim, schematic,
one worker, with other runs sharing the machine), 172 s of it in the count and loss decks, whose spans before the event that
their rows judge are longer than those rows need. refstop ran 24 reference cycles before REF stopped, refhigh 8.
The count deck released RST at 20 ns and its first toggle came 28 ns later at typ, so the sixteenth came 778 ns
after RST, and the deck ran on to 835 ns.

**Tried.** refstop now runs 12 reference cycles before the stop. That is 60 ns with the reference running, 2.5 times
refdet's 24 ns timer, in which the 37 MHz tone, the 3.17 GHz tone and the 50 MHz ripple each pass through every phase
against REF's edges at least once (refhigh keeps its 8 cycles). CI's count deck turns its carrier's phase by
-2 pi f_beat T_ref for each sample by which it brings the beat forward, in whole pairs of samples so that each bank
keeps its own samples of the beat, until the first toggle comes between 3 and 13 ns after RST falls. It takes the
first toggle from the sweep's count deck, whose time the sweep now records, and stops 10 ns after the sixteenth
toggle is due. The decks that did not change were read again from the earlier sweep runs (bench/lockdet.py
--reuse, which now runs a deck whose text changed and takes the others).

| corner | commit | bench CPU | ci | count | refstop | refhigh |
|---|---|---|---|---|---|---|
| typ | 0ec6295 (failure note 128) | 384 s | 206 s | 107 s (57,606 iterations, 835 ns) | 42 s (18,197) | 23 s |
| typ | a9db0c7 | 361 s | 206 s | 101 s (54,542 iterations, 788 ns) | 31 s (11,523) | 19 s |
| ss | 0ec6295 (failure note 128) | 394 s | 211 s | 105 s (58,184 iterations, 835 ns) | 46 s (17,090) | 26 s |
| ss | 37b21a8 | 364 s | 218 s | 98 s (55,161 iterations, 791 ns) | 25 s (10,961) | 18 s |
| ff | 0ec6295 (failure note 128) | FF_A1 |
| ff | a522cb6 | FF_A2 |

Every row is met at every corner. count_to_flag is 16 (flag_time_us 0.7588 at typ and 0.7624 at ss, 20 ns earlier,
since the beat comes four samples sooner), refdet_flag_ns 23.78 ns at typ and 27.76 ns at ss (23.77 and 27.75 after
24 cycles), FF_REFDET2, ckr_parked_edges and refdet_false 0, and the 6.4 GHz rows read as in failure note 128.

**Cause.** These spans were a small part of the cost. At typ the bench still needs about 185,000 Newton iterations,
some 350 s at the 1.9 ms an iteration measured here, and failure note 128 gives where they go. No span that a row
needs can be cut further without changing what the row shows. The choices that would reach 300 s, with what each
would save at typ, are these:

- the 8.33 MHz beat over the samples that can come near the trip (about 14 of its 24 with their settling samples),
  about 37 s, which bounds its count from above only with the sweep's whole periods behind it;
- the quiet stretch over 30 ns after RST in place of 60 ns, about 22 s;
- the count to FLAG on a faster aliased beat, about 50 s for 40 MHz, which is no longer the 20 MHz of the count row;
- the loss decks on an 80 ps step, which puts four points on a cycle of the 3.17 GHz tone, about 20 s.
