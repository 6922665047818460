# 230: T_vco/16 cost a fifth more than the figures need

**Seen.** Every 6.4 GHz deck of the lockdet bench ran on a fixed step of T_vco/16 (failure note 72), 3.7 Newton
iterations a step. Against T_vco/8 the step had been chosen because T_vco/8 moved the held samples by 10 mV and
gave the 12.5 MHz beat two CMP rises a period, and T_vco/12 was never run. The model bench's scan and zero decks,
which carry the same blocks, run at T_vco/12.

**Cause.** The held samples follow the step through the 11 ps tracking of the banks, and at T_vco/16 the step was
finer than any figure needs. The double CMP rise of T_vco/8 came from the continuous comparator, which lockdet no
longer has: its decision flops move CMP at most once a sample (failure note 156).

**Fix.** `MAX_STEP` in bench/detector.py is T_vco/12, 384 steps a reference period, so every cycle is still
integrated on the same grid. The decks below were run by hand from bench/lockdet.py's deck functions on c418e99's
record (schematic, one thread each, the machine shared):

| deck | T_vco/32 | T_vco/16 | T_vco/12 |
|---|---|---|---|
| CI's deck to 113 ns, typ: A_s (V/rad) | 0.18925 | 0.18970 | 0.18853 |
| the same: in-lock sample at the banks' zero (mV) | 15.58 | 15.49 | 15.80 |
| the same: largest held sample's change against T_vco/32 | | 0.53 mV | 1.59 mV |
| CI's deck to 113 ns, ff: A_s (V/rad) | 0.22090 | 0.22219 | 0.21818 |
| the same: in-lock sample at the banks' zero (mV) | 13.44 | 13.01 | 12.99 |
| lock deck, ss: A_s (V/rad) / in-lock sample at the zero (mV) | | 0.13699 / 14.97 | 0.13764 / 14.98 |
| CI's deck against the lock deck at the same step, ss: A_s / in-lock sample | | -0.51 % / +1.49 % | -0.39 % / +1.52 % |
| whole CI deck, typ / ff: iterations | | 122,707 / 132,873 | 99,309 / 107,644 |

At ff CI's deck at T_vco/12 was trimmed on T_vco/16's A_s and so rested 0.012 rad nearer the banks' zero, which
moves its samples by some 2.6 mV. Every beat case of the whole CI deck gave the same chain clock rises and window
counts at both steps, at typ and ff, with one CMP rise each. The count deck at ff, scaled by the 1.8 % smaller A_s
of T_vco/12, still counted 16 toggles to FLAG, at 0.782327 us against 0.782327 us.

**Shown by.** `make lockdet-sweep` at typ, ss and ff and the lockdet bench on its records (failure note 231). At typ
every case of the sweep gave the chain clock rises, window counts and worst cases of the T_vco/16 record of
62dd429.
