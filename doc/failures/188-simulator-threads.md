# 188: every simulation ran in as many threads as the machine gave it

**Seen.** Held to two cores, the clean-clone CI on fc1491c took 285.3 CPU minutes where the eight-core CI on 54939bb
had taken some 294 with its faults' reruns, and lockdet at ss took 1171 CPU s in the first against 857 s in the
second, for the same decks (failure note 187 left the cause open).

**Cause.** This ngspice evaluates the kit's OSDI devices (PSP103 and r3_cmc) in OpenMP threads, and with
`OMP_NUM_THREADS` unset it starts one a core that the process may run on: two under `taskset -c 0,1`, eight on the
whole machine. Two threads on the same two cores as the other simulations of the sign-off run wait for each other at
every iteration, and the wait and the split of each device's data between two caches cost CPU time that no device
evaluation used. The brief's rule is one thread a simulation.

**Shown by.** The first 4 ns of the loop bench's ten-cycle deck at ss (1359 time points, 6533 iterations), on cores
of this eight-core machine that nothing else ran on, at 16:45 to 16:55 on 2026-12-21: one thread alone on a core,
117.5 CPU s (118 s wall); two threads alone on two cores, 162.7 CPU s (104 s wall); one thread each, two copies on
two cores, 131.5 and 134.2 CPU s; two threads each, two copies on the same two cores, as the loop bench ran its two
runs in that CI, 192.7 and 194.5 CPU s. The first 20 ns of lockdet's CI deck at ss took 40.6 CPU s in one thread and
45.9 CPU s in two. So beside one other simulation a run in one thread costs some 0.69 of what it cost in two.

**Fix.** `sim.run_here` starts ngspice with `OMP_NUM_THREADS=1`, and the Makefile exports it for whatever else
signoff starts. Results do not depend on it: the threads share out the same device evaluations.
