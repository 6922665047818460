# 07: the regulator rang through the warm start

**Seen.** Loop bench at typ after the pre-phase was cut to six logic edges (EN_SS at 61 ns), every block on
transistors: VREG fell from 2.497 V at the operating point to 2.358 V at 12 ns, rose to 2.524 V at 35 ns and was
still 80 mV low at EN_SS. VI and VC, which sit on C_I returned to VREG, moved with it. The tank ran 1.63 MHz above
6.4 GHz before EN_SS, the loop still locked from a 137 degree preset with no slip, but freq_err_ppm was 26.6 because
the phase was still being pulled in as VREG settled. The VDDH current was 6.0 mA at the operating point and 13.5 mA
in lock.

**Cause.** The deck started the tank with `.ic` of 2.5 V plus and minus 10 mV. The tank's own common mode at the
operating point is 2.4944 V, VREG less the pair's 1.5 mA a side across the coil's 1.52 ohm halves. Held 5.6 mV
above it, both halves carried some 7 mA from the forced nodes into VREG, so in the operating point the forcing of
the `.ic`, not the pass device, fed half of the load. At t = 0 that current vanished and the regulator met a 7 mA
load step just as the loop was to close.

**Fix.** The loop bench now starts from the balanced operating point with no `.ic` on the tank, and a 200 uA,
50 ps current kick across the tank from the bench starts it, as in the vco bench. A run that held the tank at its
own common mode, read from a first operating-point pass, gave the same calm start, but the whole deck's operating
point failed for most tank kicks there, where the balanced one fails only for some VI values: a failed operating
point is run again 2 mV off in VI.

**Shown by.** Loop bench at typ, pre-phase probe with the tank held at its own common mode: VREG within 2.489 to
2.501 V from 0 to 68 ns, VDDH current 13.3 to 13.6 mA throughout, and the tank within 0.3 MHz of 6.4 GHz from 48 ns.
The loop bench's init_ferr_mhz (row loop_init_ferr).
