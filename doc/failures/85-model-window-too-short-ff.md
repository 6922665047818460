# 85: the model bench's band-0 deck at ff stopped with "not oscillating"

**Seen.** With 0.6 ns windows the model bench at ff stopped on its first oscillator deck: "edge_b0, window at
1.00 ns: 3 rising zero crossings after 1e-09 s: not oscillating". The same schedule had run at typ and ss.

**Cause.** vco's frequency measure needs four rising zero crossings in a window. A 0.6 ns window holds 3.5 to 4
periods between 5.9 and 6.8 GHz, so it holds three or four crossings by the tank's phase at the window's start. The
tank was swinging (the swing check before it passed).

**Fix.** The edge bands' windows are 0.75 ns, four periods and more down to 5.33 GHz. A unit test runs the window
reader on a 5.9 GHz tank at thirteen start phases.

**Shown by.** The model bench at ff and the unit test; the test fails with the 0.6 ns window.
