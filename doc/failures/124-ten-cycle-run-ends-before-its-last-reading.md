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
0.18 mV.

The bench at ss again, with the 2.5 ns and the REF delays moved from that run (1305.3 and 1244.1 ps): the settling run
held from 47.6 degrees with 9.4 ppm over its last 20 cycles, and the ten-cycle run counted 320 cycles, slipped none
and kept its errors within 11.9 degrees of the lock point, but its lock point had moved to 302.0 degrees (294.0 in
the first run), so it started at 11.9 degrees, and VI moved +0.03 mV from edge 3 to edge 10 against -0.23 mV
expected (ratio -0.13): ten_ok 0, so power_mw was not printed. From so small an error the integral step is of the
size of what the DC deck does not hold (its zero-input current alone is 0.07 mV over those cycles at ss). The
ten-cycle run therefore starts 40 degrees from the lock point, with each corner's REF delay moved by 20 degrees
from the delay that gave 20 degrees.

The ten-cycle run alone at ss with its moved REF delay (1317.5 ps), run by hand with the bench's deck and its own
report: preset 33.2 degrees, 320 cycles, no slip, VP ratio 0.88, VI ratio 0.57 (VI -0.51 mV against -0.89 mV),
ten_ok 1 and 49.9 mW. The settling run at ss was not run again.

**Shown by.** The loop bench at ss; the first run's own figures were not printed.
