# Closing the loop, block by block

The loop was closed first with every block a behavioural stand-in of `model/spice/` (same ports), then again after
each group of blocks was swapped for its transistors, in the order below. Every run is the loop bench at typ with
the option of the day, since removed, that named the blocks to take as stand-ins (`bench/loop.py --stand-ins LIST`,
warm start on band 3, 40 reference cycles from EN_SS). Figures are from those runs, schematic netlists, and the
bench version of the day, so the early rows predate the fixes of failure notes 02 and 04. The stand-ins' gains are
the architecture's first-cut values, not fitted ones.

| step | on transistors | locked | cycle slips | freq_err_ppm | note |
|---|---|---|---|---|---|
| 0 | none (every block a stand-in) | 1 | 0 | 3.8 | before note 01 it slipped one cycle |
| 1 | lvlup, lpf, gmpump | 1 | 0 | 20.1 | |
| 2 | step 1 and bgr, ldo | 1 | 0 | 22.9 | |
| 3 | step 2 and vco, vcobuf, coil_pi | 0 | 7 | 5037 | the bank had not settled at EN_SS: note 04 |
| 4 | step 3 and div2q, spinebuf, div2h, cml2cmos, tspc2 | | | | stopped: the bench was changed for note 04 before it ended |
| 5 | step 4 and pfd, fllpump, vimon | | | | no operating point: note 03 |
| 6 | every block | 0 | 2 | 1404 | started 8.7 MHz off, fc_est 1.0 MHz: pulled in over the whole run (64 min on one core) |
| 7 | every block, tank wires in the vco, EN_SS at 61 ns | 1 | 0 | 26.6 | started 1.6 MHz off from a 137 degree preset; VREG rang from the tank's `.ic` (note 07) |
| 8 | step 7 with the tank kicked from its operating point, refbuf's CKR branch | 1 | 0 | 11.1 | started 0.35 MHz off from a -20 degree preset (REF delay 515.4 ps) |
| 9 | step 8, REF delay 543.6 ps, a deck run by hand with 1 Mohm on div2q's clock bias | 1 | 0 | 31.4 | VI 2 mV low: 0.04 MHz off, 47 degree preset; settling too slow for loop_freq (note 09) |
| 10 | step 9 with R_P 6.46 kohm, REF delay 539.9 ps, by hand as step 9 | 1 | 0 | 10.5 | 0.35 MHz off, 41 degree preset |
| 11 | step 10 as committed: div2h's clock bias held, no resistor on div2q's (CI run) | 1 | 0 | 10.6 | 0.35 MHz off, 41.0 degree preset, 45.1 mW; clean-clone CI run of commit 6a8831e |

Steps 1 and 2 printed init_ferr_mhz near -11 MHz: that figure was taken across the bank switch (note 02); the
sampled phase showed no frequency transient at EN_SS.
