# 02: initial frequency error measured across the bank switch

**Seen.** The stand-in loop at typ printed init_ferr_mhz = -74.9 and then -32.8 although it locked from a
58 degree preset without any frequency transient.

**Cause.** The bank code leaves its reset value (4) for the override code (3) about 12 ns before EN_SS, when the
logic takes the CTRL write; the 40 ns and then 15 ns windows before EN_SS still held cycles of band 4.

**Fix.** The free-running frequency is taken over the last 1.5 reference cycles (48 tank cycles) before EN_SS, after the
switch and its settling.

**Shown by.** The stand-in loop at typ afterwards: init_ferr_mhz within 0.1 MHz of 0.
