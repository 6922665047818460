# 229: the lockdet bench still took 306 to 378 CPU s a corner

**Seen.** The lockdet bench on c418e99 (signoff sim, schematic, one worker, each run beside three to six other
simulations on the eight cores) took 306 / 336 / 378 CPU s at typ / ss / ff, against the 300 s that every bench
but the loop bench may take a corner. In the loaded clean-clone CI on 9533993 it had taken 932 / 884 / 947 s. The
Newton iterations, which do not depend on the load:

| corner | ci | count | refstop | refhigh | all | CPU |
|---|---|---|---|---|---|---|
| typ | 122,707 (171 s) | 69,133 (96 s) | 14,720 (21 s) | 12,603 (18 s) | 219,163 | 306 s |
| ss | 120,322 (184 s) | 68,546 (104 s) | 14,075 (25 s) | 12,204 (19 s) | 215,147 | 336 s |
| ff | 132,873 (218 s) | 67,890 (110 s) | 15,093 (22 s) | 12,820 (23 s) | 228,676 | 378 s |

**Cause.** An iteration costs 1.4 to 1.6 ms here, nine tenths of it loading the devices. CI's 6.4 GHz deck ran
313 ns at 390 (typ) to 423 (ff) iterations a nanosecond, 3.7 on each T_vco/16 step, wherever it was: the warm
start's trim 19 ns, the quiet stretch 60 ns, the step below lock 30 ns, the three flagging beats' arcs 20 ns each
and the 8.33 MHz beat's whole period with its settling 135 ns. The count deck's 835 ns cost some 81 iterations a
nanosecond, two thirds of them at REF's and the sampling clocks' edges, and it ran on 32 ns past FLAG.

**Tried.** Each lever was priced on the shortest deck that shows it, at typ unless named:

| lever | deck | iterations | figures |
|---|---|---|---|
| reltol 2e-3 | first 40 ns of ci | 15,474 against 15,672 | not read, no gain |
| vntol 1e-5, abstol 1e-9, chgtol 1e-13, itl4 3 | the same | 15,558 to 15,672 | no gain |
| reltol 1e-2, vntol 1e-4 and abstol 1e-8 together | the same | 14,038 | too loose to hold a figure |
| gear in place of trap | the same | 15,950 | more |
| Sparse in place of KLU | the same | 15,672, the same CPU | no gain |
| T_vco/12 in place of T_vco/16 | whole ci deck, typ and ff | 0.81 of them | failure note 230 |
| 8.33 MHz beat over the arcs of its rise and fall | ci deck, typ and ff | 0.71 of them | failure note 231 |
| trtol 10, 20 | count deck, 150 ns | 0.92, 0.75 of 12,334 | CKS0 edges move 16 and 42 ps, held samples 10 and 19 mV |
| gear in the count deck | the same | 1.33 of them | more |
| count deck stopped as FLAG rises | whole count deck | 66,546 against 69,133 | the same count, FLAG at 0.782673 us |
| loss decks at 80 ps in place of 40 ps | refstop and refhigh | 20,512 against 27,323 | REF_LOST within 0.02 ns |

The loss decks' 80 ps step puts four points on a cycle of the 3.17 GHz tone that the rows name (failure note 129),
so it was not taken. Nor was a faster count beat, a shorter quiet stretch or step, or fewer samples in a flagging
beat's arc: at ff CI's 10 MHz arc rose one sample later than the sweep's case (sample 12 for 11), which a single
sample would have missed.

**Fix.** The 6.4 GHz decks run at T_vco/12 (failure note 230), CI runs the 8.33 MHz beat over the arcs of its
rise and fall (failure note 231), and the count deck ends as FLAG rises (`until` in detector.deck, and a pause that
ends a deck's own stop condition no longer reads as a failure in sim.log_failures). CI's 6.4 GHz deck now runs
221.5 ns.

**Shown by.** `make lockdet-sweep` at typ, ss and ff on e6d2280 (three workers, 983 / 1013 / 1094 CPU s, 51.5 CPU
minutes in all) and the lockdet bench at each corner on the record it wrote (signoff sim on 953e309, schematic, the
three corners run side by side with other work on the machine). Every row is met with the figures of c418e99:

| corner | ci | count | refstop | refhigh | all | CPU | c418e99 |
|---|---|---|---|---|---|---|---|
| typ | 70,936 (104 s) | 66,545 (107 s) | 14,720 (23 s) | 12,603 (20 s) | 164,804 | 258 s | 219,163, 306 s |
| ss | 69,760 (100 s) | 65,997 (104 s) | 14,075 (22 s) | 12,204 (19 s) | 162,036 | 252 s | 215,147, 336 s |
| ff | 77,175 (117 s) | 65,246 (104 s) | 15,093 (25 s) | 12,820 (20 s) | 170,334 | 271 s | 228,676, 378 s |

**Still open.** A quarter of the iterations went, but an iteration cost 1.5 to 1.6 ms in these runs, so the bench
reads 250 to 270 CPU s on this shared machine against the 200 s aimed at. What is left is the count deck's 750 ns
from its first toggle to its sixteenth, the quiet stretch, the step for A_s and the trim (112 ns of the 6.4 GHz
deck), four arcs and the loss decks, each of which a row or a record check reads.
