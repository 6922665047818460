# 83: the comparator's threshold read from one scan was 0.092 V at typ, against 0.055 V before

**Seen.** The first model bench with one phase scan (the carrier's phase rising by π/16 an edge) read V_OS 0.092 V
at typ, where the two scans of the earlier bench had given 0.050 and 0.061 V.

**Cause.** The comparator trips higher on a rising sample than it lets go on a falling one. In that scan the
replica's sample rose through 0.085 V with CMP low and 0.099 V with CMP high, read 2, 3 and 4 ns after the edge
alike. The two earlier scans both met the threshold on a falling sample at typ (between 0.048 and 0.052 V, and
between 0.045 and 0.077 V) and at ss, and only the one below 6.4 GHz switched at ff, there on a rising sample
(0.073 to 0.084 V). So the earlier V_OS was a falling reading at typ and ss and a rising one at ff. Reading the held
sample 3.9 ns after the edge in place of 1 ns moved the rising reading by 10 mV only, so the held node's droop
does not explain the gap.

**Fix.** FLAG counts CMP's rising edges, so the bench takes V_OS where the replica's fitted sample rises from one
edge to the next. The scan's span holds a rising pass through the threshold at every corner, on the phase grid on
which the earlier scans put the replica's zero. At π/12 an edge the bracket is coarser (0.041 to 0.097 V at typ).
The model's cold start is not sensitive to it: the three model runs at typ with V_OS at 0.055, 0.092 and 0.069 V
all locked at 15.52 µs.

**Shown by.** The fitting code rerun on the stored scans of the clean-clone CI run (a rising pass only in the ff
scan below 6.4 GHz, 0.078 V) and of the one-scan runs at typ; then the model bench at typ, ss and ff.
