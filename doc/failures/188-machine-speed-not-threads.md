# 188: the two-core CPU cost is the machine's speed, not the simulator's threads

**Seen.** Held to two cores, the clean-clone CI on fc1491c took 285.3 CPU minutes, and lockdet at ss took 1171 CPU s
there against 857 s in the eight-core CI on 54939bb, for the same decks (failure note 187 left the cause open).

**Checked.** This ngspice evaluates the kit's OSDI devices in OpenMP threads unless told otherwise. On the first 4 ns
of the loop bench's ten-cycle deck at ss (1359 time points, 6533 iterations), each case on cores that nothing else
ran on, at 16:45 to 17:15 on 2026-12-21:

| start-up file and threads | cores | CPU s | wall s |
|---|---|---|---|
| the kit's, `OMP_NUM_THREADS=1` | one | 117.5 | 118 |
| the kit's, `OMP_NUM_THREADS=2` | two | 162.7 | 104 |
| the kit's, two copies with one thread each | two | 131.5 and 134.2 | 132 and 135 |
| the kit's, two copies with two threads each | the same two | 192.7 and 194.5 | 193 and 194 |
| signoff's (`num_threads=1`), nothing in the environment | two | 118.1 | 119 |

The output files were the same to the byte in one thread and in two. signoff's start-up file already holds every
sign-off run to one thread, so the CI's simulations ran one thread each, and threads are not the cause. Two
simulations side by side cost 12 to 14 % more each than one alone, but the eight-core CI ran more of them side by
side than the two-core one, so that does not explain it either.

**Cause.** This machine's speed changes through the day. The lockdet bench at ss ran twice on 2026-12-21, each time
held to two cores with the loop bench at ss on two others (`signoff sim ... lockdet --corner ss`): at 11:24 on
64d4e7c it took 683.5 CPU s (ci 375, count 221, refhigh 41 and refstop 43 s), and at 16:12 on 250dae3 1068 CPU s (ci
553, count 370, refhigh 70 and refstop 78 s). Both runs' decks, cells and corner header were the same to the byte,
and the ci deck took 120322 iterations over 32847 time points in each. The loop bench's ten-cycle and settling runs
at ss took 850 and 949 s the first time and 1139 and 1245 s the second. So the same work costs up to 1.6 times as
many CPU seconds at one hour as at another, and a CPU budget read from one run carries that spread. The two-core CI
on fc1491c and the eight-core CI on 54939bb differ by no more than it.

**Kept.** `sim.run_here` starts ngspice with `OMP_NUM_THREADS=1` and the Makefile exports it, so that a bench run by
hand with the kit's start-up file also runs one thread a simulation.
