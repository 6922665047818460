# 82: the closed loop is 11.4 MHz wide at ff, over the 8 MHz limit, at pump trim 3

**Seen.** The model bench at commit f83cef5, with the fitted gains at pump trim 3 (the loop bench's trim), gives a
closed-loop −3 dB bandwidth of 7.62 MHz at typ, 5.47 MHz at ss and 11.45 MHz at ff. The phase margin is 69 to 72
degrees at all three, so the loop is stable but too wide at ff.

| corner | A_s (V/rad) | G_P (uA/V) | R_P (kohm) | K_P (MHz/V) | f_c (MHz) | bw (MHz) |
|---|---|---|---|---|---|---|
| ss | 0.131 | 108.6 | 7.20 | 38.4 | 4.00 | 5.47 |
| typ | 0.163 | 123.8 | 6.43 | 40.6 | 5.35 | 7.62 |
| ff | 0.229 | 139.9 | 5.74 | 40.9 | 7.55 | 11.45 |

**Cause.** The plan allowed a spread of ×0.6 to ×1.5 in A_s K_P around typ. The measured A_s alone moves by ×1.75
from ss to ff, G_P by ×1.29 and R_P by ×0.80, so A_s G_P R_P K_P moves by ×1.9. With f_c near 5.4 MHz at typ
(R_P was raised for the 40-cycle settling, failure note 09), ff lands above 8 MHz.

**Fix.** Not made here. The same fits give, at pump trim 01, 4.92 / 3.61 / 7.08 MHz and 71.5 / 71.9 / 71.9 degrees
(typ / ss / ff), all inside the limits but with about 20 % margin at each end. Moving the loop to trim 01 slows the
settling that failure note 09 bought, so the whole loop at typ must be rerun at that trim before it can land.
Holding A_s G_P steady over the corners (a pump bias that tracks the sampled amplitude) would restore the margin.

**Shown by.** The model bench at typ, ss and ff (`bandwidth`, `phase_margin`); the trim figures come from the
linear loop model on those runs' parameter files.
