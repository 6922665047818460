# No reset with RST_N low from t = 0

## Seen
The logic bench's reset trace (tb/tally_logic_trace.sv) run on the reset synchroniser and hold of 7037f1b, with
RST_N low by its declaration from t = 0 and no clock for 200 ns: Icarus failed 4 checks (outputs unknown at 0.5 and
100 ns and after the clock started), Verilator 2 (every output 0 in place of BANK = 100, TRIM = 01, LD_RST high).
With the same RST_N rising at 40 ns, before the clock, Icarus failed 3 checks and left 1163 outputs unknown, and its
trace differed from Verilator's at 3745 cycles.

## Cause
A declaration's value makes no event, so no flop saw a falling edge of RST_N. The synchroniser's flops started
released outside synthesis (failure note 67), so the reset never reached the rest, and the REF_LOST hold had no
reset at all.

## Fix
RST_N passes straight to every flop through the synchroniser's output, which is RST_N and the released flop, and
only the release waits for two clock edges. Outside synthesis that output is held released for the first
picosecond, so a RST_N that is low from t = 0 still reaches every flop as a fall, in Icarus and in Verilator with
--timing. The hold takes the same reset. d_cosim's build ignores the delay (--no-timing) and keeps its flops
released from the start, as before.

## Shown by
The logic bench: the three trace modes (low from t = 0, a pulse from t = 0 that ends before the clock, a pulse
after a high start) give 0 failed checks and 0 unknown outputs in Icarus, and the same 6002 to 6005 cycles in
Icarus and Verilator; the cosim smoke deck reads the reset values at 3 ns.
