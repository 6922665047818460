# 128: a warm start and tighter case jumps leave the lockdet bench over its 5 CPU minutes

**Seen.** The lockdet bench at typ on 7b3e82c (signoff sim, schematic, three workers, with other runs sharing the
machine) took 454 CPU s. Its decks and their Newton iterations:

| deck | simulated | iterations | time points | CPU |
|---|---|---|---|---|
| ci (6.4 GHz) | 336 ns | 132,490 | 35,315 | 276 s |
| count | 835 ns | 57,480 | 11,725 | 100 s |
| refstop | 186 ns | 18,197 | 5,251 | 47 s |
| refhigh | 106 ns | 9,428 | 2,851 | 27 s |

The 6.4 GHz deck costs about 390 iterations a nanosecond wherever it is, 3.7 iterations on each T_vco/16 step,
and an iteration costs about 2 ms, nine tenths of it loading the devices. Its first 59 ns only find lock from any
phase and wait for the deck to settle, and each of its three jumps between beat cases lost one sample, because the
sample at a case's stop was still taken at the old phase. The count deck's 16 periods of a 20 MHz beat cost about 70
iterations a nanosecond, almost all at REF's and the sampling clocks' edges. Each 300 ns transient operating point
takes about 3 s.

**Tried.** CI's 6.4 GHz deck starts warm. The sweep's lock deck records, at the end of its quiet stretch, the settled
lock phase (the phase at which the loop opened less its residual) and the nodes that a cold start sets moving:
sspd's and the replica's re-bias nodes cm, each coupled node (xp and xn of both, refbuf's input) as its driving
node's voltage at the operating point less its coupling capacitor's mean voltage, and vcobuf's thermal nodes, which
fall from 5.0 to 4.5 K above ambient once the carrier runs and so lift SP's mean by about 30 mV. CI pins them with
.ic for a plain operating point (the transient one would run them back to their DC values, so a fallback to it now
fails the bench), starts the carrier at the recorded phase, trims the phase on the recorded A_s from 8 ns, and lets
RST fall at 19 ns in place of 59 ns. A jump between cases now starts 0.5 ns after the last measured edge of the case
before it, so that the sample at that case's stop is the next case's first settling sample, and the cases run in
the order that ends soonest. The deck is 276 ns long. The sweep was rerun at typ, ss and ff on this deck code, and
the CI bench run at each corner on the records it wrote.

| corner | commit | bench CPU | ci | count | refstop | refhigh |
|---|---|---|---|---|---|---|
| typ, before | 7b3e82c | 454 s | 276 s | 100 s | 47 s | 27 s |
| typ | 0ec6295 | 384 s | 206 s (108,603 iterations) | 107 s | 42 s | 23 s |
| ss, before | 6850fc4 | 412 s (failure note 102, not run again here) | | | | |
| ss | 0ec6295, record of c21cc9e | 394 s | 211 s (105,280 iterations) | 105 s | 46 s | 26 s |
| ff, before | 6850fc4 | 475 s (failure note 102, not run again here) | | | | |
| ff | 0ec6295, record of 12dae3a | 444 s | 265 s (123,392 iterations) | 115 s | 38 s | 20 s |

Every row is met at every corner with the figures it had: lock_toggles 0, count_to_flag 16, flag_10mhz, flag_12p5mhz
and flag_20mhz 1, flag_8p3mhz 0 (at most 15 toggles), ckr_parked_edges 0 and refdet_false 0, and refdet_flag_ns and
refdet_high_ns 23.77 and 23.79 ns at typ, 27.75 and 27.77 ns at ss, 17.98 and 17.99 ns at ff. At typ the in-lock
replica sample reads 12.96 mV (12.71 before), the trim leaves 0.017 rad between the banks' mean and zero, and the
held samples end the quiet stretch within 0.54 mV of the period before (0.46 mV at ss). At ff the 12.5 MHz beat's arc
(offset 1.5, samples 7 to 9) now gives the chain clock two rises after sample 8, so toggles_12p5mhz reads at least 42
where it read 21, while the sweep's whole period at that offset gives one. No run separated the cause. Likely it is
the arc's history: the jump no longer loses a sample, so the bank that takes the arc's first measured sample last
held the case before it, and the comparator, which has no hysteresis (failure notes 74 and 100), decides twice on a
sample near its trip. flag_12p5mhz stays 1.

**Cause.** What the rows need costs about 300 s whatever the start. At typ the quiet stretch (60 ns, 23,600
iterations), the 8.33 MHz beat's whole period with its settling samples (132 ns, 51,900), the three arcs (65 ns,
25,500), the count deck's 750 ns from the first toggle to the sixteenth (51,800) and the loss decks' 70 ns after each
stop at the 40 ps step (12,500) come to some 165,000 iterations: 315 s at the 1.9 ms an iteration of these runs, 290
s at the 1.75 ms of the run in failure note 102, with nothing left for the lead-in, the operating points or a corner
slower than typ. A REF source without PWL corners, tried on the count deck's first 100 ns, cut its time points from
1435 to 824 but its iterations only from 7006 to 6863, so the edges' cost is the circuit's, not the source's
breakpoints.

The warm start is not exact either. REF starts at its mean and its first low half lasts 0.6 ns, not 2.4 ns, so
refbuf's input coupling (12 ns) still moves the CKS0 edge by 0.9 ps over the quiet stretch and the held samples by
about 4 mV, and cm falls by 7 mV in the first 20 ns. RST can therefore not fall much earlier than 19 ns. A REF that
starts in its low half with refbuf's input pinned at its steady value 1 ns before a rising edge would cure this, but
it changes refbuf's DC state, from which the toggle flop takes its first phase, and no check would catch the banks
swapping, so it was not built.
