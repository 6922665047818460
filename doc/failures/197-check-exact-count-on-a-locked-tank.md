# 197: CHECK read one count short of a tank locked at 6.4 GHz

**Seen.** The logic bench on this branch with CHECK passing the target count alone (1024 at W = 128): the warm
start, locked at 6.4000 GHz through its window, read 1023 in CHECK, went to FLL and did not lock.

**Cause.** The helper's divider had never run in the warm start, so its phase stood at exactly 0 when CHECK's count
opened, and the tank, locked, advanced it by exactly 1024 in the window. Any rounding puts the last edge outside.
On silicon a chain edge that meets the window's edge does the same whenever the lock phase puts it there, and every
retry meets the same phase.

**Fix.** CHECK passes a count within one count of the target (6.25 MHz at W = 128, under f_th), and at the longer
windows within the same 6.25 MHz.

**Shown by.** The logic bench on this branch: warm_start passes, and every CHECK in the bench's logs reads 1024.
