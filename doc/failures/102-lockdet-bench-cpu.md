# 102: the lockdet bench stays over its 5 CPU minutes a corner

**Seen.** In the clean-clone CI run on 19fe976 the lockdet bench took 1117 / 1099 / 1200 CPU s at typ / ss / ff,
against the 300 s that every bench but the loop must keep. Run alone at typ on this machine (signoff sim, two
workers, commit 78a52b6) it took 641 s: the lock deck 127 s, the beat deck 322 s, the count deck 130 s and the loss
decks 34 and 22 s.

**Cause.** Every 6.4 GHz deck runs at T_vco/16 (failure note 72), about 100 steps and 380 Newton iterations a
nanosecond at 2 ms an iteration, so a nanosecond costs 0.8 CPU s. The beat deck ran 385 ns and the lock deck 167 ns.
The count deck's 16 periods of a 20 MHz beat take 835 ns, and most of its steps sit at REF's and the sampling clocks'
edges, not at its 250 ps limit. Each of these shows a row that CI must show at every corner.

**Fix.** The sweep (failure notes 100 and 101, `doc/lockdet-sweep.md`) runs every offset of every beat, the kicked
sample and the step for A_s, outside CI. CI's one 6.4 GHz deck runs the phase loop, the quiet stretch and each
beat's worst case, 327 ns in all: 8.33 MHz over a whole period and the three beats that must flag over three
samples around their recorded rise. Run alone (signoff sim, two workers, commit 6850fc4) the bench took 409 / 412
/ 475 CPU s at typ / ss / ff; at typ the 6.4 GHz deck took 230 s, the count deck 113 s and the loss decks 42 and
20 s.

**Still open.** 300 s is not reached. The count and loss decks (about 180 s) and the quiet stretch (about 95 s,
because sspd's and the replica's re-bias nodes still move by 1.3 mV in 10 ns at 100 ns) leave less than 30 s for
the beats. Reaching it needs a choice that changes what a row shows, so none was made here: counting to FLAG on a
faster aliased beat, beats on an aliased carrier as the count deck uses, or the 8.33 MHz beat over its crossings
only.
