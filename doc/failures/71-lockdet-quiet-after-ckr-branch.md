# 71: the lock detector's quiet row moved with refbuf's CKR branch

**Seen.** Whole lockdet bench after refbuf gained its CKR Schmitt trigger (failure note 70), schematic, one worker:
lock_toggles 2 at typ (lock_sample_mv 71.1), 17 at ss (77.2 mV, FLAG raised) and 0 at ff (50.6 mV). Before the
change the same bench gave 0, 0 and 1. A_s read 0.163, 0.131 and 0.229 V/rad (0.192 at typ before).

**Cause.** The circuit hardly moved: a probe deck of 20 reference cycles with a 5 ps step limit and the carrier off
places CKS0 and CKS1 0.13 to 0.22 ps later at the three corners, with their skew within 0.01 ps, which is about
1.3 mV of held sample. The bench's in-lock phase, though, comes from its two scan decks, and their result moves by
far more than that for changes that do nothing physically: 0.01 fF added on a3 of the old refbuf moved the in-lock
phase by 0.14 rad and the replica's in-lock peak from 62.8 to 46.5 mV. The replica's in-lock sample sits near the
comparator's designed offset (planned at 0.4 A_s), so the row's outcome lies inside that scatter. This is the margin that the design review of the first loop asked for (L3: vcobuf's drive and A_s; L4:
the samplers' memory).

**Fix.** Not yet. The row stays on the pending list with these figures. The next fixes are a larger A_s, the
samplers' re-bias resistors, and an in-lock phase in the bench that does not depend on the scan decks' step.

**Shown by.** lockdet bench at typ, ss and ff: lock_toggles, lock_sample_mv.
