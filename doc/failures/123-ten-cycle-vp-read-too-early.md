# 123: the ten-cycle run's gain check read VP before the pump had followed its sample

**Seen.** Loop bench at typ, ten-cycle run from t = 0 (REF delay 1316.1 ps, preset 61.0 degrees, every block on
transistors): 320 tank cycles, the right sign, no slip, the error down to 16.9 degrees at the tenth edge, 44.9 mW,
but ten_ok 0. VP's fitted slope against the error was -0.060 mV/deg against A_s G_P R_P = -1.427 mV/deg from the
same bench's fits (ratio 0.04), and VI moved -2.47 mV against -3.37 mV expected (ratio 0.73).

**Cause.** VP was read 1 ns after each edge. The pump's output follows a new held sample over some 5 ns: after the
first edge (held -0.182 V) VP fell from 1.249 V only to 1.215 V by the end of that hold and reached 1.178 V by the
fourth edge, so early in the run VP lagged the error by about two edges and the straight line through all eleven
points came out flat. Read at the end of each hold, from the fourth edge on, (VP - V_B) / held is 0.56 to 0.59 V/V
against G_P R_P = 0.53. The integral path has the same lag, which the VI step over the whole run counted against the
first samples.

**Fix.** The check reads VP at the end of each hold (4.9 ns after its edge) and leaves out the first three edges,
over which VP leaves its operating-point level: VP's slope over edges 3 to 9, and VI's change from edge 3 to edge 10
against the errors of edges 3 to 9. On the same run the ratios are 0.83 and 0.80, and ten_ok is 1.
A second run at typ (REF delay 1298.3 ps, preset 16.5 degrees) then read 0.86 and 0.64: VI moved -0.35 mV against
-0.54 mV. From a 20 degree preset the integral step over the seven cycles judged is about half a millivolt, and the
pump's slow output takes a share of each cycle's charge that the DC deck does not see, so VI's step is judged within a
factor of two and VP's slope within 25 %. Both still fail a pump at a third of its gain and an integral path of the
wrong sign. That the integral path delivers 0.64 to 0.80 of the DC decks' figure in the loop belongs with the model's
comparison against the transistors. VP's 5 ns is
slower than R_P with the P varactor alone would give; its cause was not looked for here, and the linear model does
not hold it.

**Shown by.** The loop bench's ten-cycle run prints both ratios; the unit tests in tests/test_loop.py fail a pump at
a third of its gain and a reversed integral path on synthetic edges.
