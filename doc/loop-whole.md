# The whole loop deck at typ

At typ the loop bench runs the whole transistor deck. Every block is on transistors, the logic runs through d_cosim,
and the loop starts at t = 0 in the warm-start state with a phase error of some 40 degrees. The deck runs 40
reference cycles from its first sampling edge. CI's loop bench at typ and `make loop CORNER=typ` are the same run,
and it gives the rows power, loop_lock_typ, loop_lock, loop_freq, loop_slips, model_match, loop_init_ferr and
settle_bw at typ. At ss and ff the bench runs the ten-cycle run and the settling run in its place.

The ten-cycle run is the same deck stopped after ten reference cycles. One function writes both, so the two decks
differ in their stop time alone, and both start from the same operating-point deck, which holds the tank across TP
and TN as the run does (failure notes 177 and 235). A unit test writes the decks of both paths at one corner and
compares them.

From the whole deck the bench takes:
- the ten-cycle checks (the ten_* figures, ten_ok and init_ferr_mhz) on its first ten reference cycles, which read
  the same as the ten-cycle run of the same deck at typ;
- the lock (no slip, the last ten errors within 10 degrees of the mean phase of the last five edges, FLAG low, the
  warm-start state held and ten_ok), the mean frequency and the power over the last 20 reference cycles;
- model_err_pct and its final offset, with the model's plant run from the deck's own preset;
- settle_bw_mhz, from the scale factors on G_P and G_I that fit the model's sampled loop to the deck's 41 sampled
  errors.

The model comparison and the scale fit take the errors from the samplers' zero, which is the model's own zero.
After 40 cycles the phase still rests some 8 degrees below it at typ (final_error_deg), since the integral path has
not yet taken the free-running error over from the P path (failure note 236).

We list each recorded run here with the commit it ran on, including runs that missed a row. All figures are from the
schematic netlists. CPU seconds on this machine inflate by up to 2.5 times when other work shares it, so the load
(the one-minute load average on eight cores over the run) stands beside each CPU figure that has one.

| commit | run | pump trim | preset (deg) | free-running error (MHz) | locked | slips | freq_err (ppm) | power (mW) | bank alternation (deg) | model_err_pct | final offset (deg) | CPU (min) | load |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fc15f30 | `signoff run`, clean-clone CI | 11 | 41.0 | +0.35 | 1 | 0 | 10.6 | 45.1 | −1.9 | not built | not built | 61 | not recorded |
| 19fe976 | `make loop CORNER=typ DECK=whole`, clean clone | 01 | 34.1 | −0.14 | 1 | 0 | 23.4 (missed) | 45.0 | −2.0 | not built | not built | 64 | not recorded |
| 94bfef4 | `make loop CORNER=typ`, working tree | 01 | 50.1 | −0.22 | 1 | 0 | 11.5 | 45.2 | +0.80 | 8.2 | not recorded | 36 | not recorded |
| c418e99 | `make loop CORNER=typ`, clean clone, empty HOME | 01 | no operating point (failure note 235) | | | | | | | | | 2.8 | not recorded |
| db63ead | `signoff sim`, working tree | 01 | 40.5 | −0.34 | 1 | 0 | 2.15 | 45.26 | −0.90 | 14.8 (failure note 236) | −7.81 | 23.8 | 4 to 6 |
| 512dfe5 | `make loop CORNER=typ`, clean clone, empty HOME | 01 | 40.5 | −0.34 | 1 | 0 | 2.15 | 45.26 | −0.90 | 2.76 | +1.21 | 28.0 | 2.1 to 5.1, mean 3.5 |
| 5163ef8 | `make loop CORNER=typ`, clean clone, empty HOME | 01 | 40.5 | −0.34 | 1 | 0 | 2.15 | 45.26 | −0.90 | 2.21 | +0.88 | 25.8 | 1.0 to 6.0, mean 3.5 |
| a54c846 | `signoff run`, idle clean-clone CI, empty HOME | 01 | 42.6 | −0.34 | 1 | 0 | 8.79 | 44.94 | −1.03 | 3.17 | +1.25 | 24.7 | the CI's own benches alone |
| a54c846 | `make loop CORNER=typ`, clean clone, empty HOME | 01 | 42.6 | −0.34 | 1 | 0 | 8.79 | 44.94 | −1.03 | 3.17 | +1.25 | 27.4 | 0.4 to 10.0, mean 8.1 |
| 1157b82 | `make loop CORNER=typ`, working tree | 01 | no operating point at five VIs (failure note 246) | | | | | | | | | 4.5 | 6 to 9 |
| a6c714d | `make loop CORNER=typ`, working tree | 01 | 84.4 | −0.34 | 1 | 0 | 17.5 | 44.62 | not recorded | 11.1 | −9.53 | not recorded, the scale fit did not converge | 6 to 9 |
| 39393ee | `make loop CORNER=typ`, working tree | 01 | 30.4 | −0.29 | 1 | 0 | 3.48 | 44.62 | −1.23 | 4.57 | +1.35 | 31.3 | 8 to 10 |
| 9fd4b5f | `signoff run`, clean-clone CI, empty HOME | 01 | 40.8 | −0.30 | 1 | 0 | 5.65 | 44.62 | −1.22 | 4.24 | +0.57 | 34.3 | the CI's own benches alone, near 10 |
| c83de4f | `make loop CORNER=typ`, clean clone, empty HOME | 01 | 40.8 | −0.30 | 1 | 0 | 5.65 | 44.62 | −1.22 | 4.24 | +0.57 | 25.6 | 1.0, nothing else running |
| 8885850 | `signoff run`, clean-clone CI, empty HOME | 01 | 40.8 | −0.30 | 1 | 0 | 5.65 | 44.62 | −1.22 | 4.24 | +0.57 | 24.3 | the CI's own benches alone |
| 8d0d40d | `make loop CORNER=typ`, clean clone, empty HOME | 01 | 40.8 | −0.30 | 1 | 0 | 5.65 | 44.62 | −1.22 | 4.24 | +0.57 | 24.7 | nothing else running |

The 8885850 run is the loop bench at typ in that commit's clean-clone CI, with the ldo's reference filter shorted
while PG is low (failure note 252); the switch is off at the operating point, and every figure reads as on 9fd4b5f
to its last printed digit, in 1458 CPU s (band, preset and loop fit decks 248 s, the operating-point deck 17 s, the
whole deck 1192 s). `make loop CORNER=typ` on a clean clone of 8d0d40d (the same circuits and benches, the records
after them) with an empty HOME and nothing else running exited 0 after 1488 s with the same figures in 1485 CPU s.

The 9fd4b5f run is the loop bench at typ in that commit's clean-clone CI, with the samplers on n switches at VDD/4,
the vco's tail on a CML unit of bgr and gmpump's hv pair and R_D of rppd (failure note 246), and both sampler banks
started at the re-bias level through the operating point. It held lock with no slip and read 5.65 ppm over its last
20 cycles and 44.62 mW. The model's plant, run from the same preset, stayed within 4.24 % of the deck's sampled
errors and ended 0.57 degrees above them. The scale fit gave G_P × 0.866 and G_I × 0.776 of the fits with 0.77
degrees rms left, so settle_bw_mhz 4.96 MHz and a phase margin of 71.6 degrees. Its first ten cycles gave ten_ok 1,
ten_vp_ratio 0.880 and ten_vi_ratio 0.813, and init_ferr_mhz −0.299. The bench took 2060 CPU s: band, preset and
loop fit decks 318 s, the operating-point deck 22 s, the whole deck 1718 s and the model run and scale fit 2 s, on
eight cores shared with the CI's other benches. `make loop CORNER=typ` on a clean clone of c83de4f (the same
circuits and benches, the records after them) with an empty HOME and nothing else running exited 0 after 1539 s
with the same figures to their last printed digit in 1536 CPU s: band, preset and loop fit decks 288 s, the
operating-point deck 18 s and the whole deck 1228 s. The runs before it on this design set its REF delay: on 1289.2 ps
(39393ee's working tree) the preset was 30.4 degrees, on 1308.5 ps (a6c714d's) 84.4 degrees, where the model's
comparison read 11.1 % and the scale fit found no solution in 60 iterations; the first, on 1157b82's, found no
operating point until both sampler banks were held at the re-bias level.

The a54c846 run is the loop bench at typ in that commit's clean-clone CI, on a machine with nothing else running
(the CI's own benches run side by side on its eight cores), with gmpump's R_D of rhigh and 10 uA tails (failure
note 240) and the operating-point deck starting vcobuf near its bias (failure note 244). It held lock with no slip
and read 8.79 ppm over its last 20 cycles and 44.94 mW. The model's plant, run from the same preset, stayed within
3.17 % of the deck's sampled errors and ended 1.25 degrees above them. The scale fit gave G_P × 0.883 and G_I × 1.028
of the fits with 0.60 degrees rms left, so settle_bw_mhz 4.83 MHz and a phase margin of 68.6 degrees. Its first ten
cycles gave ten_ok 1, ten_vp_ratio 0.905 and ten_vi_ratio 0.676, and init_ferr_mhz −0.341. The bench took 1483 CPU s:
band, preset and loop fit decks 210 s, the operating-point deck 27 s, the whole deck 1245 s and the model run and
scale fit 1 s. `make loop CORNER=typ` on another clean clone of a54c846 with an empty HOME,
run beside `make robust` (load 0.4 to 10.0, mean 8.1), exited 0 after 1756 s with the same figures to their last
printed digit in 1646 CPU s: band, preset and loop fit decks 250 s, the operating-point deck 34 s and the whole deck
1361 s.

The 5163ef8 run is `make loop CORNER=typ` on a clean clone of that commit with an empty HOME, the bench as it now
is, with the band decks' biases from bgr. It held lock with no slip and read 2.15 ppm over its last 20 cycles and
45.26 mW. The model's plant, run from the same preset, stayed within 2.21 % of the deck's sampled errors and ended
0.88 degrees above them. The scale fit gave G_P × 0.934 and G_I × 1.178 of the fits with 0.53 degrees rms left, so
settle_bw_mhz 5.35 MHz and a phase margin of 68.7 degrees. Its first ten cycles gave ten_ok 1, ten_vp_ratio 0.941
and ten_vi_ratio 0.692, and init_ferr_mhz −0.341. The bench took 1550 CPU s against the 1800 s that it may take a
corner:

| part | 512dfe5, CPU (s) | 5163ef8, CPU (s) |
|---|---|---|
| band decks, preset deck and the model's loop fits | 167 | 179 |
| operating-point deck | 43 | 45 |
| whole deck | 1471 | 1325 |
| model run and scale fit | 1 | 1 |
| the bench | 1682 | 1550 |

The db63ead run ran the same deck as 512dfe5 to the same waveforms in 1426 CPU s (band, preset and fit decks 146 s,
the operating-point deck 38 s, the whole deck 1240 s). The same decks took 18 % more CPU in the later run at a
lower load, so the margin under 1800 s is of the size that this machine's speed moves between one hour and another
(failure note 188). No run was made on an idle machine. The db63ead run printed model_err_pct 14.8 % because its
errors were taken from the phase where the deck rested after 40 cycles (failure note 236), and its scale fit did not
converge, so it gave no settle_bw_mhz.

The c418e99 run stopped after 2.8 CPU minutes: its whole deck's operating-point deck left the tank free, and found no
operating point at any of the five VIs tried (failure note 235).

On 19fe976 the run held lock and did not slip. Its sampled phase still crept towards the lock point over the last 20
cycles, and loop_freq read 23.4 ppm against its limit of 20. This is the integral path's slow tail at pump trim 01
(failure note 95). On the same commit the settling run at typ read 16.3 ppm.

The fc15f30 run was the `signoff run` of that commit's clean-clone CI, when the whole deck was still sign-off's run
at typ. The 19fe976 and 94bfef4 runs are `make loop CORNER=typ` from before the whole deck's operating-point deck
held the tank. The 94bfef4 run started from 50.1 degrees with the pump's new turn-on and lpf's scaled R_P and
C_I + C2 (failure notes 110, 117, 126), and took its errors from the mean phase of its last five edges. Bank
alternation is bank A's mean error over the last ten edges less bank B's from db63ead on; the earlier rows took the
mean error of edges 31 to 39 less that of edges 32 to 40.
