# 205: a cold start that needs a CENTRE step takes more than 20 us

**Seen.** The model bench on bed89de (`signoff sim ... model`, the plant fitted to the schematic block decks at
each corner) ran 21 placed cold starts a corner. Every placement locked and held within 20 ppm, but each one that
took a CENTRE step locked late. Lock times in us, placement in band steps:

| corner | design placement | worst on the fitted bands | worst at skew 1 | with a CENTRE step (skew 2) |
|---|---|---|---|---|
| typ | 17.26 | 17.50 at −0.4 | 16.69 at −0.2 | 20.91 at −0.2, 20.30 at 0 |
| ss | 18.31 | 18.31 at 0 | 17.96 at 0 | 22.25 at −0.5, 23.28 at +0.2, 23.63 at +0.4, 22.23 at +0.5 |
| ff | 16.16 | 16.82 at +0.5 | 15.90 at +0.4 | 19.48 at +0.2, 19.66 at +0.4 |

So lock_time reads 20.91 / 23.63 / 19.66 us, where the design placement alone read 17.26 / 18.31 / 16.16 us. With
skew 2 at every tenth of a band step (6fd0971, failure note 206) it reads 21.85 / 23.63 / 19.79 us, and 4, 4 and 3
placements take a CENTRE step, each of them over 20 us at typ and ss and over 19.4 us at ff.

**Cause.** A band bent at skew 2 sits only 0.09 of its span above its bottom at mid-window, where the search judges
it. Where 6.4 GHz lies just under the bottom of the band that the search finds nearest, FLL rails VI at LO and
CENTRE steps the code. The state trace of the ss placement at +0.4 reads as follows (the same plant
and placement in Icarus with a trace module added, the shift rounded to −45.03 MHz, LOCK at 23.65 us):

| step | from (us) | time (us) |
|---|---|---|
| LDO, waiting for PG | 0.14 | 4.24 |
| BIAS | 4.38 | 1.00 |
| SEARCH | 5.38 | 6.20 |
| FLL on band 2, ending with VI railed at LO | 11.58 | 4.36 |
| CENTRE, then PRESET on band 3 | 15.94 | 1.24 |
| FLL on band 3 | 17.18 | 4.40 |
| CENTRE, HANDOVER, CHECK | 21.58 | 2.07 |

The CENTRE step costs 5.6 us (PRESET and a second FLL) on a cold start that takes 18 us without it at ss.

**Fix.** None in the model: the time is the sequencer's. The changes that design review LT1 asks of it (PRE through
transmission gates, coarser search counts, CENTRE through the fast PRE) are made on the logic, and the sweep runs
them unchanged once they are in `rtl/`.

**Shown by.** Not yet. The model bench at typ, ss and ff with the new sequencer will show it.
