# 95: at pump trim 01 the settling run's slow tail took typ and ff over loop_freq

**Seen.** Loop bench, settling runs at pump trim 01 with the preset from the deck on bgr and ldo (failure note 90):

| corner | preset (deg) | free-running error before EN_SS (MHz) | last ten errors within (deg) | slips | last 20 cycles (ppm) |
|---|---|---|---|---|---|
| ss | 50.5 | −0.29 | 2.6 | 0 | 8.4 |
| typ | 39.1 | −0.52 | 3.1 | 0 | 27.2 |
| ff | 40.5 | −0.34 | 3.4 | 0 | 39.2 |

Each held lock, but at typ and ff the sampled error undershot to −9.6 and −13.6 degrees by the tenth edge and crept
back by some 0.35 and 0.45 degrees a cycle to the end of the run, which is 27 and 39 ppm over the last 20 cycles.

**Cause.** Two parts. The loop's slow mode, the integral path's tail (failure notes 09 and 91), is the larger and is
not mended here. The second is a preset residual that feeds it: the oscillator stand-in draws its tail current from
t = 0, so VREG in the settling run stays at its operating point (2.4968 V at typ), while the preset deck's VREG falls
by a few mV once its tank runs (2.4937 V at typ), and the stand-in tunes on VI against VREG. VREG − VI was 3.1 mV
larger than in the preset deck, which is the 0.5 MHz slow start at typ.

**Fix.** First attempt, for the preset only. A 20 ps run of the settling deck gives VREG at its operating point, and the settling run's VI
moves by its difference from the preset deck's VREG. At typ the run then started 0.06 MHz off from a 45.6 degree
preset, its last ten errors stayed within 2.5 degrees, and the last 20 cycles read 17.8 ppm, under the 20 ppm limit
with little margin. At ff the same preset started the run 0.01 MHz off from a 51.3 degree preset and it still read
34.8 ppm, so there the tail is the loop's own. At ss it started 0.02 MHz off from 46.1 degrees and read 5.1 ppm. The slow mode itself
belongs with the loop filter's zero and the model's bandwidth rows.

**Shown by.** The loop bench's settling runs, which print every sampled error, the free-running error before EN_SS
(settle_init_ferr_mhz) and the preset they take (settle_preset_vi_v).

In the clean-clone CI run on commit 19fe976 the settling runs read 16.3, 4.9 and 34.9 ppm at typ, ss and ff. The whole
deck at typ on the same commit read 23.4 ppm (doc/loop-whole.md). So at typ the settling run is the more
favourable of the two figures.
