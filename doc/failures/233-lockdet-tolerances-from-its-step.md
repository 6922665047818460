# 233: make robust judged the lockdet figures against the accuracy of an older step

**Seen.** In a partial `make robust` on a clean clone of 3fd3add, the lockdet bench's figures moved past their
tolerances under the step limit 5 % shorter: cks_edge_ps by -0.37 and -0.65 ps at typ and ff (0.35 allowed),
held_cm_min_v and held_cm_max_v by +0.69 and -0.49 mV (0.4), lock_sample_mv by -0.77 and -1.75 mV (0.4), sp_vpp_diff
by +0.60 to +0.70 mV at every corner (0.4) and trip_min_mv by -3.04 mV at ff (0.4). No count or verdict moved, and the
bench's own checks against its sweep record passed in every run that ran to its end. The tolerances dated from the
T_vco/16 step (failure note 72), and the bench runs its 6.4 GHz decks at T_vco/12 (failure note 230).

**Cause.** A step limit 5 % shorter no longer divides the reference period, so each cycle meets its own grid and a
figure moves by a good part of its whole step error. We measured that error on CI's 6.4 GHz deck as the bench runs
it (warm start from the record of 3fd3add, bench/lockdet.py's deck functions run by hand, schematic, one thread),
at T_vco/12 and at T_vco/32, and at T_vco/24 at ss and ff:

| figure | typ, T/12 to T/32 | ss | ff | tolerance before | now |
|---|---|---|---|---|---|
| as_v_per_rad (V/rad) | 0.18850 to 0.18922 | 0.13717 to 0.13608 | 0.21799 to 0.22073 | 2 % | 1.3 % |
| as_record_pct (points) | +0.38 | -0.80 | +1.26 | 2 | 1.3 |
| lock_sample_zero_mv (mV) | 15.79 to 15.57 | 15.21 to 15.22 | 12.91 to 13.37 | 2 % | 3.5 % |
| lock_sample_record_pct (points) | -1.39 | +0.07 | +3.49 | 2 | 3.5 |
| lock_sample_mv (mV) | 13.37 to 13.08 | 13.98 to 14.04 | 10.30 to 8.22 | 0.4 | 2.1 |
| trip_min_mv (mV) | 102.07 to 101.72 | 84.92 to 84.44 | 98.67 to 94.56 | 0.4 | 4.2 |
| half_rate_mv (mV) | 9.29 to 9.17 | 8.96 to 8.96 | 7.11 to 7.82 | 0.4 | 0.75 |
| held_cm_min_v (mV) | 523.37 to 524.42 | 487.41 to 487.75 | 558.19 to 559.31 | 0.4 | 2.6 |
| held_cm_max_v (mV) | 544.34 to 546.03 | 510.45 to 511.78 | 575.72 to 578.28 | 0.4 | 2.6 |
| sp_vpp_diff (mV) | 637.51 to 643.24 | 666.47 to 672.52 | 621.33 to 626.66 | 0.4 | 6.1 |
| cks_edge_ps (ps) | 30.46 to 28.36 | 40.25 to 38.33 | 23.81 to 21.13 | 0.35 | 2.7 |
| cks_skew_ps (ps) | 2.14 to 2.20 | 2.95 to 2.98 | 1.80 to 1.62 | 0.35 | 0.2 |

At ss and ff, T_vco/24 lay within a fifth of each move from T_vco/32 for every figure that moved by more than 0.1 mV,
0.1 ps or 0.1 points, so T_vco/32 stands for the converged value. The slowest CKS edge is read between grid points, 2
to 3 of them on a 20-80 % edge of 24 to 40 ps, hence its 2 to 3 ps. Each tolerance in robust.py's table is now the
largest of the three moves, rounded up.

The count deck's FLAG time (flag_time_us) was measured in the same way on its 100 ps step and on 25 ps, run by hand at
ff on the deck of failure note 232 as committed (d813b9f) with the ff CI run's carrier, 0.161525 V a side. FLAG rose
at 0.782228 and 0.782208 us, 0.020 ns apart. At ss, on the same chain and sensors with the operating point on 0.25 ns
steps and no nodeset (cff205a, carrier 0.124798 V a side), it rose at 0.783350 and 0.783322 us, 0.028 ns apart, and
the committed deck gave the same 0.783350 us on 100 ps. Its tolerance was 0.3 ns, from CMP's times against the sweep's
(failure note 103), and is now 0.03 ns.

**What the rows need.** No row reads these figures directly. The margin of lockdet_quiet is the gap between the
in-lock sample and the lowest trip, at least 70 mV at every corner in CI, against 2.1 and 4.1 mV of step error.
The beat rows need each worst case's rise and fall on the sample the sweep found: at T_vco/24 and T_vco/32 every
arc of CI's deck at every corner rose and fell after the same samples as at T_vco/12, every toggle count was the
same, and the peak samples moved 5.5 mV at most, against the 19 mV by which the samples outside the arcs clear a
sample of the other decision (failure note 231). The record check compares CI's deck with the sweep's lock deck at
the same step on the same grid, so the error is common to both; under the step 5 % shorter the check's figures
moved 0.94 and 0.75 points at most. The step is therefore kept and the tolerances follow it.

**Shown by.** In `make robust` on e94ef5c (the lockdet bench at typ, ss and ff, two bench runs side by side) every
figure of the 6.4 GHz deck stayed within these tolerances under every change that ran to its end. flag_time_us missed
under reltol 5 % tighter at typ, where FLAG rose 0.114 ns later (0.782554 to 0.782668 us). In that run every rise of
CMP and of g came 116 ps later, 300 ps after the sampling edge whose decision it carries in place of 179 ps, while
CKS0 and CKS1 moved 5 ps and the held samples at those edges lay 120 to 200 mV from zero. Its operating point had put
lockdet's decision flops (x3.ma, mb, fa, fb, da, db, sa and sb) in the opposite state, and the delay held over the
whole run. The FLAG time therefore depends by about 0.12 ns on a state that the operating point picks, and the count
deck does not set it, so that miss stands.

**Addition.** The miss under reltol was not step error. The two runs had started lockdet's decision flops in
complementary states, which give the same CMP and which no clock clears, and from the high state every CMP rise
came 0.12 ns later (failure note 234). The count deck now starts both flops high, and its FLAG time under reltol 5 %
tighter then moved 0.004 ns at typ, run by hand. The 0.03 ns tolerance stands.
