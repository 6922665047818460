# 120: the warm-start logic drove its outputs low through the operating point

**Seen.** A first deck of the warm-start wrapper alone through d_cosim (CTRL 5Fh, RST_N and PG high, no clock edge
before 5 ns): at the operating point and at 1 ps, EN_SS, BYP, the bank code and the trim code all read 0 V. EN_SS and
bank bit 0 rose at 125 ps, and only then did the outputs show the warm-start state that the wrapper had set.

**Cause.** d_cosim sets every output to ZERO when it loads the library, and Verilator evaluates the model, with its
initial blocks, only on the first input event. That event comes at t = 0, and d_cosim sends its result 100 ps later
(its output delay), so the operating point and the first 125 ps saw the reset-like levels. In the loop deck the tank
would have started on band 0 and switched to band 3 at 125 ps, which is the bank settling of failure note 94 again.

**Fix.** The wrapper sends the outputs that are high in WARM inverted, and the bench's subcircuit brings them out
through an inverting dac_bridge. The analog blocks then see the warm-start levels from the operating point on, and
the first evaluation changes no output. rtl/ and its own library are untouched.

**Shown by.** The same deck: EN_SS, BYP, BANK1, BANK0 and TRIM0 at 1.2 V from the operating point, LD_RST falling at
the first clock edge. Every loop run writes codes.txt, and a run whose trim, bank, EN_SS, EN_H or BYP leave their
preset levels fails.
