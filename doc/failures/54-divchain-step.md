# divchain spends its time on a step limit that it does not need

## Seen
divchain took 329 to 377 CPU seconds a corner in the last clean-clone CI run, against an aim of 130 s. A run of its
7.2 GHz deck at typ over the first 100 input cycles after 5 ns took 6811 time points, which is the floor that its
step limit of a 50th of the input period sets, and 25119 Newton iterations.

## Cause
The step limit, not the truncation error, set the number of points. The chain is clocked by a sinusoid and every
edge after it is a transistor's, so no breakpoint or behavioural edge asks for short steps. The run also went on 64
input cycles past the 384 after 5 ns, where the CNT_CLK window closes at most 32 cycles past them.

## Fix
The step is at most a 20th of the input period, and the run stops 4 input cycles after the latest close of the
CNT_CLK window. The window still opens after 5 ns, because the first edge of each output after RST comes up to 2.1
input periods early (ss, 5.8 GHz) and the last of them at 3.7 ns (CNT_CLK, ss, 7.2 GHz).

On the same 100-cycle run, a 25th of the period took 14895 iterations and moved the output edges by at most 0.7 ps,
an 18th took 11796 and moved them by at most 1.7 ps (0.012 input periods), and a 12.5th stopped on a time step at
2.1 ns in an npn of div2q. Each point takes more iterations as the steps grow, so a 20th is near the least work that
runs.

## Shown by
divchain before and after at each corner, on the same machine with other benches beside it. Every count error is
still 0, and the ratio errors moved by at most 0.0003 input periods (table below). The currents moved by 0.13 % at
the most and the duty of cml2cmos by 0.006 points.

| corner | CPU before (s) | CPU after (s) | ratio_err_72 before, after | ratio_err_58 before, after |
|---|---|---|---|---|
| typ | 414.9 | 185.7 | 0.0178, 0.0181 | 0.0138, 0.0135 |
| ss | 394.0 | 187.1 | 0.0314, 0.0313 | 0.0277, 0.0280 |
| ff | 473.4 | 178.1 | 0.0112, 0.0114 | 0.0092, 0.0092 |

The bench takes 38 to 48 % of its former time, which by these ratios would put it at some 140 to 175 s a corner on
CI, still over its aim.
