# 04: the warm start began on a band that had not settled

**Seen.** Loop bench at typ with the oscillator on transistors (the samplers and helper as stand-ins): the override
write moved the bank from its reset code 4 to code 3 about 12 ns before EN_SS, and the tank then ran 176 MHz low
(init_ferr_mhz -175.7) and rose only slowly, 6.21 to 6.34 GHz over the next 15 ns; the loop slipped seven cycles.

**Cause.** When a bank bit turns off, its switch nodes are lifted to VREG by the pull-up devices alone. These were
0.5/2 µm, about 70 kohm, against some 300 fF on the MSB's nodes: a time constant near 20 ns, so the bit took
about 100 ns to let go of its capacitor.

**Fix.** The pull-ups and pull-downs are now 0.5 µm long and scaled with the bit (0.5, 1 and 2 µm wide), which
brings the MSB's time constant near 1.4 ns at a cost of about 2% of the tank's loss when a bit is off. The loop
bench also writes the override code three logic cycles before it writes warm start and enable, so the bank
settles with the loop still open.

**Shown by.** vco bench at typ after the change: overlap 80.5%, tank 1.07 V pp differential (it was 1.10). The
loop bench prints init_ferr_mhz for the warm start.
