# 80: the model bench's comparator threshold failed at ss on the two scans pooled

**Seen.** The first model bench at ss stopped with "CMP high and low over overlapping samples". It read the replica's
held sample and CMP 4 ns after each sampling edge of both lockdet scans and took V_OS midway between the highest
sample with CMP low and the lowest with CMP high, over the two scans together.

**Cause.** Each scan on its own separates cleanly, but the two cross the threshold a few mV apart: at ss the scan above
6.4 GHz switches between 0.0416 and 0.0475 V and the one below between 0.0494 and 0.0532 V, so the pooled sets
overlap. Reading CMP 2, 3 or 4 ns after the edge gives the same sets, so it is not the comparator's delay.

**Fix.** V_OS is taken from each scan and the two are averaged, as A_s already is.

**Shown by.** The model bench at ss after the fix (figures in the README's results table); the threshold of each scan
is printed on stderr.
