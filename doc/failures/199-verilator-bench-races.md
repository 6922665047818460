# 199: two checks of the logic bench could not fail in Verilator

**Seen.** The logic bench moved to Verilator (its CPU time went from 228 s in Icarus on 689d6a2 to 106 to 144 s over
four runs with the new cases). The warm start's check of the helper drive, taken right after `wait (en_ss)`, failed
there while it passed in Icarus, and the detector cases' time of the last state change read 0 us in every run.

**Cause.** Verilator resumed the waiting task before the other outputs of the same edge had settled. The time of the
last change was kept by an `always @(dut.state)` block of its own holding a single assignment of `$realtime`, and it
never changed from 0 in Verilator, so the check on it passed whatever the state did; a block of the same form that
counts the bent cases' CENTRE steps does count. Why the one block did not run was not found.

**Fix.** The warm start's check waits 0.1 ns, and the state trace records the time of each change itself.

**Shown by.** The logic bench on this branch: the detector cases print their last change (11.8, 24.5 and 26.0 us), and
the warm start passes in both simulators.
