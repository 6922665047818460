# 39: one CMP toggle in the in-lock window at typ, and a REF spike at 296 ns

**Seen.** In the lockdet bench at typ (signoff sim, this round's sizes), CMP rose once in the in-lock window, at
170 ns, so lock_toggles = 1. Over the window the replica's held samples averaged 5 mV (bank A) and 22 mV (bank B)
and reached 64 mV, while the comparator trips between 59 and 100 mV at typ. In the same runs at typ and ff the node
REF jumped to 1.9 V for one time point at exactly 296 ns; bank B then sampled 200 ps early and held -156 mV (typ)
and -209 mV (ff).

**Cause.** The in-lock samples sit above zero: sspd's own banks averaged -4 and +15 mV at typ (+17 and +35 mV at
ss), which is the residue of the two scans' phase estimate, and the replica reads about 10 mV above sspd. Together
they come within a few millivolts of V_OS at typ. The spike came with the repeated PWL REF source (r=1e-9) at one of
its repeat boundaries; a bare source with the same PWL did not show it, so the cause is not fully known.

**Fix.** REF is now written out cycle by cycle for the whole deck. The threshold margin is open: V_OS needs to sit
clear of the in-lock samples at typ and ff and below the beat's peak at ss, which at this A_s leaves about 30 mV
either side.

**Shown by.** The bench at typ with the explicit REF (signoff sim, out folder samp2.lockdet.typ2): REF stays
within 0.40 V, no CMP toggle in the window, replica samples up to 63 mV, so the quiet row now passes at typ by a
few millivolts. The same run shows the other side of the small margin: at the 10 MHz beat CMP fell and rose again
within 2-3 ns at 6 of the 16 crossings, so FLAG rose at 1.22 us instead of about 1.52 us (the earlier runs had one
such double toggle at ss and one at ff). The comparator has no hysteresis and the two banks' pairs differ by a few
millivolts. The explicit REF has not been rerun at ss and ff, and V_OS has not been revised.
