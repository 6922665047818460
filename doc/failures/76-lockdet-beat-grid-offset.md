# 76: the CMP glitch at ff comes and goes with the beat's offset to the sampling grid

**Seen.** The lockdet bench runs each beat over one period, and a beat's samples then fall at phases phi0 + k dphi,
with dphi = 2 pi f_beat T_ref. The offset of phi0 within dphi is set by where the beat's segment starts in the deck.
When the settling before each later beat was cut from 20 to 5 ns, the 20 MHz beat's offset moved from 0.105 to
0.497 rad (of 0.628 rad), and the 12.5 MHz beat's from 0.340 to 0.183 rad (of 0.393 rad); the 8.33 and 10 MHz
beats kept 0 and 0.105 rad. At ff the 20 MHz beat then gave one CMP rise a period instead of two, so toggles_20mhz
read 33 instead of 66 (schematic, one run each). Every other beat at every corner gave one rise a period at both
offsets.

**Cause.** The glitch of failure note 74 needs a bank B sample just under the trip level at the handover to a large
bank A sample. Whether a sample falls there depends on the offset, and each beat is run at one offset only. The
release-time sweep covers the window's phase against the beat, not this one.

**Fix.** None yet. For the rows that need FLAG (10, 12.5 and 20 MHz) the glitch only adds toggles, so an offset
without it is the worse one, and the bench now runs that one at 20 MHz. For the row that forbids FLAG (8.33 MHz) a
glitch would double the count, to 28 or more, so that row needs its worst offset. Sweeping four offsets a beat would
cost about four times the beat deck (about 150,000 Newton iterations a corner now), and four offsets of the 8.33 MHz
beat alone about as much again as the beat deck. Neither was run.

**Shown by.** The lockdet bench at ff before and after the change of the beat schedule: the 20 MHz line of its log
("1 toggles a period" now, "2 toggles a period" before) and toggles_20mhz.
