# 178: the ten-cycle run's P-path check took A_s from the start samples

**Seen.** The clean-clone CI on 25bcf09: at ss the ten-cycle run read ten_vp_ratio 0.743, under the 0.75 that
ten_ok needs, so loop_lock failed there while the run counted 320 cycles with no slip and settled from 30.2 to
9.1 degrees. The model's plant from the same preset read 0.986, and the settling run's fit found the transistors'
P gain at 1.003 of the model's.

**Cause.** The ratio divided VP's slope over edges 3 to 9 by A_s G_P R_P with A_s fitted over all eleven held
samples. The first samples after the operating point sit well off the line that the later ones follow (at ss the
first reads -107.9 mV at 30.2 degrees, 40 % above the later slope), so the all-edge fit read 0.1728 V/rad where
edges 3 to 9 give 0.1384 V/rad, and the zero decks 0.1414. VP's slope was judged on the later edges alone, so the
ratio mixed two windows. Figures from that run's edge table:

| corner | A_s, all edges | A_s, edges 3 to 9 | ten_vp_ratio | with A_s from edges 3 to 9 | ten_vi_ratio, the same |
|---|---|---|---|---|---|
| typ | 0.1807 V/rad | 0.1703 V/rad | 0.887 | 0.941 | 0.652, 0.692 |
| ss | 0.1728 V/rad | 0.1384 V/rad | 0.743 | 0.928 | 0.712, 0.889 |
| ff | 0.2084 V/rad | 0.2146 V/rad | 1.003 | 0.974 | 0.838, 0.814 |

**Fix.** Both path checks take A_s from the held samples over the edges they judge (ten_path_gain_v_per_rad); the
lock point still comes from the fit over every edge (ten_gain_v_per_rad). The model's ratios read the same way.
The tolerances are unchanged. The ss REF delay, stale since the last retune, gave a 30 degree preset; it is set to
the 1321.7 ps that the run itself printed for 40 degrees.

**Shown by.** The loop bench at typ, ss and ff.
