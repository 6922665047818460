# 181: the refloss bench took 284 CPU s at ss

**Seen.** The refloss bench at ss on 9e5c8fa (`signoff sim signoff/tally-lock.toml refloss --corner ss`,
schematic, one worker) took 284 CPU s, close to the 300 s that every bench but the loop bench may take a corner. The
BIAS deck took 194 s of analysis time (41737 time points and 139229 iterations over its 1.39 us), and the warm decks
47 and 39 s.

**Cause.** The decks ran at the lockdet bench's loss-deck step of 40 ps, eight points a cycle of the 3.17 GHz tone
on REF. Most of the BIAS deck is the microsecond after REF returns, in which its step averaged 33 ps. That span only
counts CKS0 edges to BIAS's end.

**Fix.** The bench takes its own step of 50 ps, 6.3 points a cycle of the tone. We stated beforehand that the hold
failures and the CKS0 edge counts must not change and that each time must stay within 0.1 ns. At ss the three decks
took 178244 iterations against 196136 (BIAS 128555 against 139229, WARM low 25934 against 29502, WARM high 23755
against 27405), and gave (40 ps, then 50 ps):

| deck | CKS0 edges while REF stopped | REF_LOST after REF's last edge | resume after REF's return |
|---|---|---|---|
| warm_low | 3, 3 | 27.747, 27.751 ns | 50.865, 50.878 ns |
| warm_high | 2, 2 | 27.753, 27.758 ns | 55.923, 55.946 ns |
| bias_low | 2, 2 | 27.737, 27.745 ns | 1035.91, 1035.92 ns |

Every CKS0 rise while REF was stopped moved by 10 ps at most, and hold_failures stayed 0.

**Shown by.** The bench after the change, once at each corner. The machine then ran at a load of 7 to 10 against
some 4 for the first run, and the BIAS deck's 128555 iterations at ss took 227 s in the bench against 190 s run by
hand, so the CPU seconds below run high. At the first run's cost an iteration the ss bench would take some 258 s.

| corner | CPU s | iterations | hold_failures | CKS0 edges | REF_LOST | resume |
|---|---|---|---|---|---|---|
| typ | 263 | 189776 | 0 | 3, 2, 3 | 23.79 ns | 50.68, 55.72, 1040.72 ns |
| ss | 281 | 178244 | 0 | 3, 2, 2 | 27.75 ns | 50.88, 55.95, 1035.92 ns |
| ff | 229 | 194578 | 0 | 4, 3, 3 | 18.00 ns | 50.53, 50.55, 1035.55 ns |
