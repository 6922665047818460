# 37: lockdet bench decks failed their operating point with the wider replica

**Seen.** With lockdet's replica switches at 4/8 um, every deck at typ needed gmin and source stepping, both failed,
and only ngspice's transient operating point converged; the bench's log check rejects such runs. A first fix with a
5 ns transient operating point passed the check, but at ss it gave held common modes of 0.61-0.74 V and
A_s = 0.047 V/rad.

**Cause.** The holding bank's nodes float in DC (only off switches touch them), and they feed the comparator's
enabled pair, so the Newton matrix is nearly singular. A 5 ns transient operating point leaves refbuf's 12 ns input
coupling and the samplers' 5 ns re-bias networks unsettled.

**Fix.** Every deck starts from `optran 0 0 0 1n 300n 0`: a 300 ns transient operating point, with no direct Newton
or stepping. Held common mode at ss returned to 0.50-0.52 V.

**Shown by.** The scan decks at typ, ss and ff.
