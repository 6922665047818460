# 230: T_vco/16 cost a fifth more than the figures need

**Seen.** Every 6.4 GHz deck of the lockdet bench ran on a fixed step of T_vco/16 (failure note 72), 3.7 Newton
iterations a step. The step had been chosen against T_vco/8, which moved the held samples by 10 mV and gave the
12.5 MHz beat two CMP rises a period, and T_vco/12 was never run. The model bench's scan and zero decks, which carry
the same blocks, run at T_vco/12.

**Cause.** At T_vco/16 the step was finer than any figure needs. The double CMP rise of T_vco/8 came from the
continuous comparator, which lockdet no longer has: its decision flops move CMP at most once a sample (failure note
156).

**Fix.** `MAX_STEP` in bench/detector.py is T_vco/12, 384 steps a reference period, so every cycle is still
integrated on the same grid. CI's deck was run by hand from bench/lockdet.py's deck functions on c418e99's record
(schematic, one thread each, the machine shared):

| CI's deck | T_vco/32 | T_vco/16 | T_vco/12 |
|---|---|---|---|
| to 113 ns, typ: A_s (V/rad) | 0.18925 | 0.18970 | 0.18853 |
| the same: in-lock sample at the banks' zero (mV) | 15.58 | 15.49 | 15.80 |
| the same: largest held sample's change against T_vco/32 | | 0.53 mV | 1.59 mV |
| to 113 ns, ff: A_s (V/rad) | 0.22090 | 0.22219 | 0.21818 |
| the same: in-lock sample at the banks' zero (mV) | 13.44 | 13.01 | 12.99 |
| whole deck, typ / ff: iterations | | 122,707 / 132,873 | 99,309 / 107,644 |
| against the lock deck at the same step, ss: A_s / in-lock sample | | -0.51 % / +1.49 % | -0.39 % / +1.52 % |

Every beat case of the whole deck gave the same chain clock rises, one CMP rise and the same window counts at both
steps, at typ and ff. `make lockdet-sweep` at T_vco/12 on the netlists and tank of that record (the code of 7f12d43
to dfa57aa, schematic) gave every case at every corner one g rise a period and the window counts of the T_vco/16
record of 62dd429, and its lock deck:

| lock deck | typ | ss | ff |
|---|---|---|---|
| A_s at T_vco/16 / T_vco/12 (V/rad) | 0.1899 / 0.1885 | 0.1370 / 0.1376 | 0.2226 / 0.2182 |
| in-lock sample at the banks' zero (mV) | 15.47 / 15.79 | 14.97 / 14.98 | 13.09 / 12.99 |

Where cases with the same rises have peak samples within 2 mV of each other, the pick moved: at ss the 10 MHz worst
case from offset 1.00 to 0.50, at ff the 8.33 MHz one from 0.00 to 0.50 and the 10 MHz one from 0.00 to 1.00. The
count deck at ff, scaled by the 2.0 % smaller A_s, counted 16 toggles to FLAG at 0.782327 us as before.

**Shown by.** The lockdet bench at typ, ss and ff on the records that the sweep wrote at T_vco/12 (failure notes
229 and 231).
