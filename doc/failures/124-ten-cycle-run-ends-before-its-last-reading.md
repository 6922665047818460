# 124: at ss the ten-cycle run ended before its last held sample could be read

**Seen.** Loop bench at ss, after both runs had finished: "bench failed: value_at: 5.293e-08 s outside the
waveform". The ten-cycle run stopped at 52.80 ns (REF delay 1298.2 ps, ten reference cycles and 1.5 ns), and its
eleventh sampling edge came at 51.93 ns, so the held sample 1 ns after it fell outside the run.

**Cause.** refbuf takes 0.63 ns from REF's rising edge to the sampling edge at ss, against 0.47 ns at typ, and the
1.5 ns that each run added to its cycles left no room for that and the 1 ns reading together.

**Fix.** Each run lasts its cycles from REF's first rising edge and 2.5 ns more. Read again with the last held sample
taken 0.8 ns after its edge, the same ss run gave 320 tank cycles, no slip, errors within 3.8 degrees of the lock
point from a 3.6 degree preset, and a settling run from 14.4 degrees that held with 4.1 ppm over its last 20 cycles.
The ten-cycle run's VI check failed there (ratio 1.89), since from so close to the lock point the integral step is
0.18 mV; the REF delays at ss are moved to preset 20 and 45 degrees from that run's lock points.

**Shown by.** The loop bench at ss; the bench's own figures of this run were not printed.
