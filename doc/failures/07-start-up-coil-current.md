# 07: the regulator rang through the warm start

**Seen.** Loop bench at typ after the pre-phase was cut to six logic edges (EN_SS at 61 ns), every block on
transistors: VREG fell from 2.497 V at the operating point to 2.358 V at 12 ns, rose to 2.524 V at 35 ns and was
still 80 mV low at EN_SS. VI and VC, which sit on C_I returned to VREG, moved with it. The tank ran 1.63 MHz above
6.4 GHz before EN_SS, the loop still locked from a 137 degree preset with no slip, but freq_err_ppm was 26.6 because
the phase was still being pulled in as VREG settled. The VDDH current was 6.0 mA at the operating point and 13.5 mA
in lock.

**Cause.** The deck started the tank with `.ic` of 2.5 V plus and minus 10 mV. The regulator's operating point is
2.497 V, so both halves of the coil (1.52 ohm each) carried about 2 mA of common-mode current from the forced tank
nodes into VREG: the operating point had the forcing source, not the pass device, feeding a third of the load. At
t = 0 that current vanished and the regulator met a 4 mA load step with the loop closing.

**Fix.** The loop bench finds the operating point first, with the tank balanced, and starts the tank 10 mV a side
off the VREG found there, so that the coil carries no common-mode current. VI is moved by the difference of that
VREG from the vco runs' own, so that the varactors see the same VREG less VI. The operating point of the whole deck
is fragile (it fails for some tank kicks and VI values where neighbouring ones pass), so a failed operating point is
retried with another kick.

**Shown by.** Loop bench at typ: init_ferr_mhz (row loop_init_ferr) and VREG across the pre-phase in the run's
control.txt.
