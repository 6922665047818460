# FLL after a CENTRE step slewed VI from the rail

## Seen
The logic bench's bent bands (f(VI) an S-curve with the 1.2 band steps between vimon's worst-case thresholds that
the oscillator rows allow, the bend moved off mid-window by x^2, 6.4 GHz placed at each tenth of a band step) on
5a7b0ae before PRESET: at the placements 0.2 to 0.5 the search kept band 3, whose bottom (6.404 to 6.434 GHz) lies
above 6.4 GHz. FLL railed VI low until its 5 us time-out, CENTRE stepped to band 4, and the second FLL started with
VI at the rail (0.05 V) and needed 1.6 V more. At 45 uA into C_I that took the whole 5 us, VI was still moving when
FLL ended, CHECK's window saw FLAG, and a third FLL followed. LOCK rose at 22.6 to 23.8 us, over the 20 us the
bench asks. It never rose off frequency: the largest offset with LOCK high was 0.003 MHz.

## Cause
A CENTRE step left VI where the failed band had driven it, so the next FLL started at the far end of the window
of the new band, and the helper loop's current limits how fast VI can cross it.

## Fix
A new state PRESET (code 11) follows every CENTRE step: PRE holds VC and VI at mid-window for 0.6 us, three time
constants of R_PRE C_I, and FLL then starts from there as it does after the search.

## Shown by
The logic bench: every bent placement locks, the slowest at 19.5 us (bend x^2, placement 0.2, one CENTRE step after
an FLL time-out), with 0.03 MHz the largest offset with LOCK high over every case.
