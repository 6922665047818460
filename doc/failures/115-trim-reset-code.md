# 115: out of reset the pump ran at trim 00, where ss misses the bandwidth row

**Seen.** The review of the loop at every corner (finding T3) read the logic with the model's fitted gains: CTRL
resets to 0x00, and the logic drove CTRL[7:6] straight onto TRIM, so the pump came out of reset at code 00. The
linear model puts ss at 2.41 MHz there, under the 3 MHz limit. Every start writes the whole CTRL byte, so a write
of 0x01 (enable alone) also gave trim 00, and only a write that set bit 6 reached the operating code 01.

**Cause.** The trim field shared the CTRL byte with enable and held the code itself, while the operating code is 01.

**Fix.** The trim field is an offset from the operating code: TRIM = (CTRL[7:6] + 1) mod 4 (TRIM_OPERATING in
the logic's package). CTRL's reset value and a field of zero both give trim 01, and `field_for` in the linear loop
model gives the field for any code. The scenarios and the logic bench write the field, and the loop bench's CTRL
writes must take `field_for(TRIM)` in place of the code.

**Shown by.** The logic's reset test (TRIM at 01 in reset before any clock edge, after a CTRL write of zero, and again
after a reset from trim 00), the cosim smoke deck (TRIM0 high in reset), the logic bench, and the model scenarios,
which check TRIM at every rise of EN_SS.
