# 72: the lockdet bench's held samples followed its time step, not the circuit

**Seen.** In the last clean-clone CI run of the lockdet bench (schematic), the replica's largest in-lock sample
jumped at 1.0 us, from 58.8 to 62.9 mV at typ and from 45.1 to 32.6 mV at ff, with nothing in the deck changing
there. At ss the held samples of sspd's own bank A wandered between 8 and 48 mV over the window, with no period.
Hand-run decks at typ (150 ns in lock at that run's in-lock phase, one thread each) gave these held samples of the
replica's banks A and B:

| step control | bank A (mV) | bank B (mV) | CPU for 100 ns |
|---|---|---|---|
| bench's breakpoint windows, 25 ps from 150 ps before each edge | -14 to +48, edge to edge | +8 to +71 | 37 s |
| step limit T_vco/4 (39 ps) | -18.1 | 17.0 | 46 s |
| step limit T_vco/8 (19.5 ps) | 52.5 | 64.8 | 67 s |
| step limit T_vco/16 (9.8 ps) | 43.6 at 50 ns | 60.7 at 50 ns | 71 s |
| step limit T_vco/32 (4.9 ps) | 43.2 at 50 ns | 60.5 at 50 ns | 192 s |

**Cause.** Between the breakpoint windows the truncation-error control chose steps of about 50 ps, three a cycle
of the carrier, and chose them differently in every cycle. Each breakpoint also drops ngspice to a first-order
step. The tracking bank follows the carrier through an 11 ps time constant, so the integration error at the
sampling edge was tens of millivolts and changed from edge to edge. Past 1 us the breakpoints, printed to six
digits, snapped to 10 ps and moved the pattern again. The comparator's threshold sits within about 30 mV of the
in-lock samples, so the quiet row's count and the scatter seen in failure note 71 came largely from the step.

**Fix.** The bench has no breakpoint source now. Every 6.4 GHz deck runs with a step limit of T_vco/16, which
divides the reference period, so each cycle is integrated on the same grid and the in-lock state is periodic. That
step is within 0.4 mV of T_vco/32 and costs about twice the old decks a nanosecond. Because the state is periodic,
the in-lock deck runs 60 ns after RST instead of a whole window, and the beats are measured over one beat period
each (failure note 73). Times in the decks are printed to twelve digits.

**Shown by.** The lockdet bench at typ, ss and ff: the quiet deck's held samples change by less than 1 mV over the
last period pair, or the bench fails.
