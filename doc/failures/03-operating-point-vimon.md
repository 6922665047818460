# 03: no operating point once vimon was on transistors

**Seen.** The loop bench at typ with bgr, ldo, the oscillator, the dividers, the pumps, lpf and vimon on
transistors stopped at the operating point: gmin and source stepping failed, "trouble with xdut.xbgr.xq1". The
same deck with vimon as its stand-in converged.

**Cause.** With VIM_EN low at t = 0, vimon's bias is pulled to ground and both comparator pairs carry no current,
which leaves their inner nodes floating; the solver then failed on the whole circuit.

**Fix.** The loop deck sets rshunt = 1e12 ohm (at most about 2.5 pA a node), which gives those nodes a DC path.

**Shown by.** The same deck with rshunt = 1e12 converges at once (a 20 ps run of the deck with every block on
transistors).
