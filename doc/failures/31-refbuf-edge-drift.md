# 31: refbuf sampling edges drifted for 100 ns after start-up

**Seen.** In the first cut of refbuf, run with sspd in an exploratory deck at typ, the falling edges of CKS0 moved
30 ps late over the first 70 ns and were still moving. The held sample at a fixed 6.4 GHz phase went from -0.13 V to
+0.14 V over the same time, so no in-lock phase could be set.

**Cause.** The input was self-biased by a 60 kohm resistor from the first inverter's output. With a rail-to-rail
output, that resistor servos the duty cycle to V_trip/VDD (about 52 %) instead of holding the input at the trip
point. The servo slides the crossing along the 100 ps input edge, with the 60 ns time constant of R1 and C1.

**Fix.** The input is now biased through 20 kohm from a shorted replica of the first stage (1/5 size), and C1 is
0.6 pF. The crossing stays at the middle of the edge, and the time constant is 12 ns.

**Shown by.** The lockdet bench's phase decks at typ (`phase0`, `phase90`), whose held samples settle within the
60 ns run.
