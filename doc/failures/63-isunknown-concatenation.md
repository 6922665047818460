# $isunknown in Icarus

**Seen.** The reset test "reset in lock" failed in Icarus 13 although every output bit, printed at the same
instant, was 0 or 1. `$isunknown` on a two-bit concatenation of outputs returned 1, and on each bit alone 0.

**Cause.** Icarus 13 returns a wrong `$isunknown` for a concatenation of nets in this testbench.

**Fix.** The check is the parity of the outputs compared with `1'bx` (`^{...} !== 1'bx`), which is unknown as
soon as any bit is X or Z.

**Shown by.** `make logic-tb`: every reset check passes, and the planted missing reset of note 61 still fails.
