# 82: the closed loop is over 8 MHz wide at typ and ff at pump trim 11

**Seen.** The model bench in the clean-clone CI run of this version, with the fitted gains at pump trim 11 (code 3,
the loop bench's trim), gives a closed-loop −3 dB bandwidth of 9.13 MHz at typ, 5.05 MHz at ss and 11.39 MHz at ff,
over the 8 MHz limit at typ and ff. The phase margin is 69 to 72 degrees at all three, so the loop is stable but too
wide. An earlier model run, whose A_s came from the lockdet bench's old decks (an ideal source driving the
samplers, breakpoint windows), gave 7.62, 5.47 and 11.45 MHz; with vcobuf driving the samplers and a fixed step,
A_s at typ rose from 0.163 to 0.190 V/rad and took typ over the limit too.

| corner | A_s (V/rad) | G_P (µA/V) | R_P (kohm) | K_P (MHz/V) | f_c (MHz) | bw (MHz) |
|---|---|---|---|---|---|---|
| ss | 0.122 | 108.6 | 7.20 | 38.4 | 3.73 | 5.05 |
| typ | 0.190 | 123.8 | 6.43 | 40.6 | 6.20 | 9.13 |
| ff | 0.228 | 139.9 | 5.74 | 40.9 | 7.52 | 11.39 |

**Cause.** R_P was raised so that the loop settles its frequency within the loop bench's 40 cycles (failure note
09), which put f_c near 6 MHz at typ, and A_s G_P R_P K_P moves by about ×1.9 from ss to ff, mostly with A_s. The
plan allowed ×0.6 to ×1.5 around typ.

**Fix.** First attempt, not yet made. The same parameter files at pump trim 01 give 5.77, 3.36 and 7.04 MHz
(typ, ss, ff) and 71.6, 71.6 and 71.9 degrees in the linear model: inside the limits, with little margin at ss.
A whole run at typ at trim 01 (`make loop CORNER=typ` by hand with the bench's TRIM set to 1, on the logic and
circuits of this version) settled with no slip, the last ten sampled errors within 2.1 degrees, 13.6 ppm over the
last 20 cycles and 45.0 mW. The trim moves the loop at ss and ff too, whose two runs were not rerun at trim 01, and
ss already misses loop_freq at trim 11 (failure note 91). Holding A_s G_P steady over the corners, with a pump bias
that tracks the sampled amplitude, would restore margin at both ends.

**Shown by.** The model bench at typ, ss and ff (`bandwidth`, `phase_margin`); the trim 01 figures come from the
linear loop model on those runs' parameter files.
