# 156: lockdet's chain clock rose twice on one sample at ff

**Seen.** CI's lockdet bench at ff (signoff sim on 86daf0b, schematic) counted 42 to 44 toggles a window on the
12.5 MHz beat's arc (offset 1.5, samples 7 to 9), where one toggle a period gives 21 to 22: the chain clock g rose
twice after sample 8. The sweep's whole period at the same offset gave one rise. At typ the same bench gave 21 to
22, and so did its deck run by hand at ss. The rows were met, because a doubled count only brings FLAG sooner, but
near the trip it moves f_th, and it gives the logic's FLL quiet test toggles that no beat made.

**Cause.** The comparator was a continuous-time degenerated pair on the held sample with no hysteresis and no
regeneration (failure notes 74 and 100). Both banks' pairs are on in the non-overlap gap, and a sample near the
trip leaves c1 between the rails for up to a whole hold, so the handover between the pairs could carry CMP and g
back across VDD/2 and up again.

**Fix.** lockdet takes its decision once a sample. Flop A latches bank A's decision as CKS1 falls and flop B bank
B's as CKS0 falls, each as the other pair turns on and before it can move dn. Each flop is loaded with the decision
XOR the other flop, and CMP is the XOR of both flops, so that one flop changes a sample and CMP can move once at
most. The flops take their clock complements from their own inverters, which leaves ck0b and ck1b with exactly
sspd's load. A sample's decision now reaches CMP and g as the next sample is taken: 0.2 ns after that edge at ff,
0.3 to 0.4 ns at typ and 0.6 ns at ss. Bank A's decision therefore moves CMP 0.1 to 0.4 ns after CKS0 rises and bank
B's 0.2 to 0.6 ns after CKS0 falls. The logic's synchroniser, clocked on CKS0's rising edge, takes bank B's decision,
or bank A's where its clock comes more than 0.1 ns after CKS0's edge at lockdet; either is a sample of the beat. The
lockdet bench reads every edge of a beat case against the sample before the last sampling edge
(DECISION_DELAY in bench/lockdet.py), and its beat decks run on 1.5 ns past their last case so that the last
sample's decision is seen. The model's lock detector passes each decision on at the next REF edge in the same way.
The 64 new devices cost about 28 % more CPU a Newton iteration on the lockdet bench's decks (two count decks at typ
run side by side took 2.50 and 1.96 ms an iteration, new and old).

**Shown by.** CI's 6.4 GHz deck on the sweep record's worst cases, warm from a lock deck on the new netlists, and
the sweep's four decks at each corner (bench/lockdet.py's deck functions run by hand, schematic). Toggles a window,
fewest to most over the release times, in CI's deck (before: signoff sim on 86daf0b at typ and ff, the same deck by
hand at ss):

| beat | typ before / after | ss before / after | ff before / after |
|---|---|---|---|
| 8.33 MHz, whole period | 14-15 / 14-15 | 14-15 / 14-15 | 14-15 / 14-15 |
| 10 MHz, arc | 16-17 / 16-17 | 16-17 / 16-17 | 16-17 / 16-17 |
| 12.5 MHz, arc | 21-22 / 21-22 | 21-22 / 21-22 | 42-44 / 21-22 |
| 20 MHz, arc | 33-34 / 33-34 | 33-34 / 33-34 | 33-34 / 33-34 |

In the sweep's decks every beat at every offset gave one rise of g a period at typ, ss and ff, and the windows read
14-15, 16-17, 21-22 and 33-34 toggles at 8.33, 10, 12.5 and 20 MHz in every case. The lowest trips were 85.4 / 79.3 /
87.0 mV. The quiet stretch of CI's deck gave no toggle and no FLAG at any corner, with the replica's in-lock sample at
13.4 / 12.7 / 11.5 mV, and the count deck counted 16 to FLAG at every corner (failure note 158). On a slow ramp of the
held sample (a 2 MHz beat, some 12 mV an edge at typ) the old netlist raised CMP twice on one sample at typ and the
new one once; the decision first went high between 70 and 74 mV at typ, 62 and 82 mV at ss and 64 and 91 mV at ff.
