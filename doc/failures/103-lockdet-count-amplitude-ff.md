# 103: at ff the chain missed a count on a count deck 6 % smaller

**Seen.** In a first CI run of the reworked lockdet bench at ff (signoff sim, schematic, commit 4fcd1e3) the count
deck's carrier was scaled by the A_s of the 8.33 MHz period's fit, 0.2314 V/rad, where the sweep's count deck used
the lock deck's step, 0.2461 V/rad. CMP rose 16 times after RST at the same times within 0.3 ns as in the sweep's
deck, the last at 796.9 ns, but FLAG never rose (it peaked at 2 mV), where the sweep's deck raised it at 797.3 ns.
With no count to FLAG every beat row read no FLAG, and the bench also printed count_to_flag = 16 as if FLAG had come.
At typ and ss the same change kept the count at 16 with FLAG.

**Cause.** Not separated: the count deck then saved CMP and FLAG only, not the chain's clock g or its stages. With the
smaller carrier some held samples of the aliased beat sit nearer the trip, and failure note 100 shows the chain's
clock ignoring a short dip of CMP, so one CMP rise was likely too slow or too short for g. The count row's margin
on the beat's amplitude is therefore small at ff.

**Fix.** The bench scales CI's count deck by the sweep's A_s from its step below lock, kept in the record, so that
CI's count deck is the sweep's, as the count deck was before this round. count_to_flag is now printed only when
FLAG rose, so a count without FLAG fails lockdet_count. The count deck now saves the chain's clock g and counts its
rises (failure note 100): at ff it counts 16 g rises to FLAG. The margin on the beat's amplitude itself was not
measured again; the comparator change of failure notes 74 and 100 would widen it.

**Shown by.** The lockdet bench at ff in CI (count_to_flag, flag_time_us).
