# 136: PRE takes microseconds, longer than BIAS and PRESET allow

**Seen.** In the PRE runs of `make settle` at typ, ss and ff (`doc/search-settling.md`), PRE brings VC and VI to V_B
with a time constant of 425 to 431 ns at typ, 535 to 568 ns at ss and 330 to 333 ns at ff, where PRESET_CYCLES
assumed three time constants in 0.6 µs. From VREG, VC reaches 10 mV of V_B after 3.15 µs at typ and 4.33 µs at ss.
At power-up VC and VI do not start at 0 V: with PRE low while VREG rises over 1 µs, C_I and C2 carry them to 2.47
and 2.46 V, so power-up is the high rail's case. At the end of BIAS, 1 µs after PRE rises, VI is still 0.47 V (typ),
0.66 V (ss) and 0.26 V (ff) above V_B, and 0.54 V at ss when the first search count starts 0.3 µs later. After a
helper run that leaves VI alone at a rail, VI is still 17 to 18 mV (typ), 21 to 24 mV (ss) and 12 to 13 mV (ff) off
at the end of PRESET's 0.6 µs.

**Cause.** The preset current flows from lpf's divider, whose own resistance seen from V_B is 4 kohm, through the
NMOS switches into C_I and C2 (some 91 pF). From 0 V the divider node falls nearly to ground (by 1.19 V at typ), so
the divider sets the time constant, and the switches add some 0.7 kohm. From a high VC the NMOS switch's source is
V_B, which rises some 0.23 V, so its gate overdrive is small and it passes the first few hundred millivolts slowly.
A VI alone at a rail pulls VC through R_Z as well, so VI then settles with the same time constant.

**Fix.** None in this change, which alters no block and no logic. The logic's times are to be chosen from the
record: to 10 mV from power-up, BIAS needs some 3.1 µs at typ and 4.3 µs at ss, and PRESET some 0.9 µs at typ and
1.2 µs at ss. The alternative is a preset source of lower impedance than the divider, or a PMOS beside each NMOS
switch for a high VC. The divider itself carries no capacitor, because one would add a lag to the proportional path.

**Shown by.** The PRE table of each corner in `doc/search-settling.md`.
