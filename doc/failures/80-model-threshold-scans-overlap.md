# 80: the model bench's comparator threshold failed at ss and at ff

**Seen.** The first model bench at ss stopped with "CMP high and low over overlapping samples". It read the replica's
held sample and CMP 4 ns after each sampling edge of both lockdet scans and took V_OS midway between the highest
sample with CMP low and the lowest with CMP high, over the two scans together.

**Cause.** Each scan on its own separates cleanly, but the two cross the threshold a few mV apart: at ss the scan above
6.4 GHz switches between 0.0416 and 0.0475 V and the one below between 0.0494 and 0.0532 V, so the pooled sets
overlap. Reading CMP 2, 3 or 4 ns after the edge gives the same sets, so it is not the comparator's delay.

The next run, with V_OS taken from each scan, stopped at ff with "CMP never rose over the scan": there the scan
above 6.4 GHz sweeps the replica's sample from -0.24 to +0.02 V only, and the one below from +0.05 to +0.24 V, so
only the second crosses the threshold (between 0.0793 and 0.0799 V).

**Fix.** V_OS is taken from each scan over which CMP switches, and those are averaged, as A_s is; the bench stops only
when CMP switches in neither.

**Shown by.** The fitting code rerun on the stored scans of those runs: V_OS 0.0505 V at typ (two scans), 0.0479 V at
ss (two) and 0.0796 V at ff (one); then the model bench at the three corners, which prints each scan's threshold on
stderr.
