# Lock detector beat sweep

This record is written by the lockdet bench's sweep run (bench/lockdet.py, `make lockdet-sweep CORNER=typ`), one
corner at a time, and is not edited by hand.

At each corner the sweep first finds the tank's swing in lock. The vco bench's band decks find the VI that gives
6.4 GHz on the loop's band, and the loop bench's preset deck (the vco with the tank's real loads, fed by bgr and
ldo) gives the tank's differential swing there. Every deck of the sweep drives vcobuf at that swing, and CI's
lockdet bench drives the swing recorded here.

The sweep then runs every beat of the lockdet bench (8.33, 10, 12.5 and 20 MHz) over one whole period at every offset
to the sampling grid listed, on the schematic netlists of vcobuf, refbuf, sspd and lockdet. An offset u puts bank A's
samples at beat phases (u + 2j) dphi and bank B's at (u + 2j + 1) dphi, where dphi = 2 pi f_beat T_ref is the step
between successive samples, so offsets over [0, 2) cover both banks. The window counts take every release time of
the logic's 1.7 us window over the period, and the row is the lockdet bench's (FLAG at 10, 12.5 and 20 MHz, none at
8.33 MHz). A peak sample is the replica's largest held sample in the period.

The toggles are the rises of g, the clock of lockdet's toggle chain, at VDD/2. CMP's rises are listed beside them,
and the lowest trip is the least of the replica's held samples that CMP's rises in the period answered. Each edge is
given to the sample whose decision it carries, the one before the last sampling edge.

The worst case of each beat is the one that CI's lockdet bench runs: for a beat that must raise FLAG the fewest g
rises a period, then the lowest peak, and for the 8.33 MHz beat the most rises, then the highest peak. CI runs the
three samples around the worst case's first rise of g, and for the 8.33 MHz beat also the three around its first
fall. The fall is listed where the period held one rise of g, and so one fall; without it CI runs the 8.33 MHz beat
over a whole period.

CI's deck starts from the warm start recorded here, taken from the lock deck at the end of its quiet stretch: the
settled lock phase (the phase at which the loop opened, less the residual that the banks' mean sample gives over
A_s), the means over the last two logic cycles of the re-bias nodes cm of sspd (x2) and lockdet's replica (x3) and
of vcobuf's thermal nodes (x0, kelvin above ambient), and for each coupled node (xp and xn of x2 and x3, refbuf's
input in) its driving node's voltage at the operating point less the mean voltage across its coupling capacitor.

CI fails unless every sha256 sum of its corner's section matches its own run. The sums cover:
- the netlists of vcobuf, refbuf, sspd and lockdet, which the decks run, and of coil_pi, vco, div2q, spinebuf,
  div2h, bgr and ldo, which set the tank's swing;
- the deck code (CI's deck and the lock deck, each for a fixed case, warm start and swing) and the tank's deck code
  (a band deck and the preset deck at one VI);
- the constants of the lockdet bench and its decks (offsets, guards, worst-case picks, spans and steps), of the
  oscillator decks (labelled vco), and the loop's band, target and preset-deck lines (labelled loop), leaving out
  the record's own path, note and table heads;
- the corner's header with the files it includes, every path written from a label so that runs in different
  folders agree, the kit's model files that it loads (their contents), and ngspice's version with signoff's
  start-up file and the compiled models that it loads.

CI then steps the phase below lock as the lock deck does, and fails unless its own A_s and the replica's in-lock
sample are within 2 % of the figures here. The in-lock sample is compared at the banks' zero (the replica's largest
held sample less the mean of sspd's two banks, lock_sample_zero_mv), because each deck rests a little off that zero
and the replica's samples move with it at A_s. Its count deck is scaled by its own A_s.

## typ

Run on commit b3f69dafa4d8d525c27a359e7c7dcdcef6d6e296, schematic netlists.

| netlist, deck or file | sha256 |
|---|---|
| vcobuf | faa3607958c0356b36b7c79a953293a5cfaee4ea1b44c8cd49cb10d8d93d8b5b |
| refbuf | b3c7c96172d0b522d7a2392aca918c8b3b938ef1a4541ebb9fbe799df9624255 |
| sspd | fd4b667d7aa07e08cd789f878936d0f7eb6c951f89c46f81461398187323efe8 |
| lockdet | 8ab2118e5a107dc4e5fbd082b601417fe4331ec5b36950c79d4e4d45dbbfc59e |
| coil_pi | 14c9248c6d0c2b5aa054a5c8de5a0cc7d214646addfd38db9c29372bb4d1057f |
| vco | c0f5fb7dce97e3f329e0b7178fff143b37e45906de03ce7c15e61ede6fb52766 |
| div2q | 2c8749fe08aef467c36b1ab926c3cae8f57d1c1175166794cbb2677b95b12f67 |
| spinebuf | 02b1193508abd3ef312fd1faaf32e9db5ec18498b99531ea783af7d81fbbc554 |
| div2h | 77ee11fbba722e321e04336552e99871e2967f24d9269564b135e38500cfe85e |
| bgr | fd8bf7940d8763659699eb5aedd93b583b8720455d90ba17d1b3e3ce0fec469f |
| ldo | 02453dbfc1d50d47ca7e68fd9db135624d5eeda82dc57a30a3640665705c1117 |
| deck | 5eb9dbb5b4fee85af52f52bec59bdf576ce704ac4124e49200e29bd48ee0f341 |
| tank deck | 2bffae0b033d2be5430a6323cea1c556b2f536e6246f23b26515d083e062e721 |
| constants | 0ba829a9bb55a5b776e204e21426f0dbbeb712e8d6fd11c7f57c27504189e229 |
| header | c4ea938c7109bdf359b6c342b2626271c4d24461a380286f77e7461256116557 |
| models | a4f3c1a712f99068fbf103d1df19011a45d29d7f578d57fad42b4943f9385617 |
| simulator | 61d3c3d88e68c529d61d2b67422c4df8c61d504d30489cd8df212a20253c9165 |

The tank in lock (the loop bench's preset deck on bgr and ldo): 1.0170 V pp on band 3 at VI 1.2525 V, 6400.635 MHz; its band and preset decks took 48 s of CPU. In lock (the lock deck): A_s 0.2092 V/rad over a 0.20 rad step below lock, the replica's in-lock sample 15.60 mV with the phase 0.0035 rad off the banks' zero (14.86 mV at the zero), 0 chain clock toggles a window; a kicked sample carries -5.1 % into sspd's next and 2.8 % into the replica's next.

| figure | value |
|---|---|
| tank_vpp_diff | 1.01704 |
| as_v_per_rad | 0.209227 |
| lock_sample_zero_mv | 14.8598 |

| warm start | value |
|---|---|
| lock_phase_rad | -1.658523 |
| x2.cm | 0.300501 |
| x3.cm | 0.300498 |
| x2.xp | 0.266055 |
| x2.xn | 0.265909 |
| x3.xp | 0.266049 |
| x3.xn | 0.265904 |
| x1.in | 0.633615 |
| x0.xqp.t | 4.668474 |
| x0.xqn.t | 4.676299 |
| x2.held | 0.324715 |
| x3.held | 0.339593 |

| beat | offset (dphi) | g rises a period | CMP rises a period | first g rise after sample | first g fall after sample | peak sample (mV) | lowest trip (mV) | toggles a window | row |
|---|---|---|---|---|---|---|---|---|---|
| 8.33 MHz | 0.00 | 1 | 1 | 20 | 5 | 222.5 | 105.1 | 14 to 15 | met |
| 10 MHz | 0.00 | 1 | 1 | 17 | 5 | 221.7 | 135.7 | 16 to 17 | met |
| 12.5 MHz | 0.00 | 1 | 1 | 13 | 4 | 220.7 | 94.7 | 21 to 22 | met |
| 20 MHz | 0.00 | 1 | 1 | 9 | 3 | 217.8 | 172.6 | 33 to 34 | met |
| 8.33 MHz | 0.50 | 1 | 1 | 19 | 5 | 221.6 | 97.3 | 14 to 15 | met |
| 10 MHz | 0.50 | 1 | 1 | 16 | 4 | 220.3 | 94.7 | 16 to 17 | met |
| 12.5 MHz | 0.50 | 1 | 1 | 13 | 3 | 218.2 | 127.1 | 21 to 22 | met |
| 20 MHz | 0.50 | 1 | 1 | 8 | 2 | 209.7 | 115.6 | 33 to 34 | met |
| 8.33 MHz | 1.00 | 1 | 1 | 19 | 5 | 222.2 | 120.0 | 14 to 15 | met |
| 10 MHz | 1.00 | 1 | 1 | 15 | 3 | 220.9 | 82.5 | 16 to 17 | met |
| 12.5 MHz | 1.00 | 1 | 1 | 13 | 3 | 218.8 | 157.2 | 21 to 22 | met |
| 20 MHz | 1.00 | 1 | 1 | 8 | 2 | 212.8 | 162.3 | 33 to 34 | met |
| 8.33 MHz | 1.50 | 1 | 1 | 18 | 4 | 219.5 | 81.7 | 14 to 15 | met |
| 10 MHz | 1.50 | 1 | 1 | 15 | 3 | 217.2 | 109.6 | 16 to 17 | met |
| 12.5 MHz | 1.50 | 1 | 1 | 12 | 2 | 213.4 | 113.3 | 21 to 22 | met |
| 20 MHz | 1.50 | 1 | 1 | 7 | 1 | 199.3 | 129.7 | 33 to 34 | met |

| beat | worst offset (dphi) | its first rise after sample | its first fall after sample |
|---|---|---|---|
| 8.33 MHz | 0.00 | 20 | 5 |
| 10 MHz | 1.50 | 15 | 3 |
| 12.5 MHz | 1.50 | 12 | 2 |
| 20 MHz | 1.50 | 7 | 1 |

## ss

Run on commit b3f69dafa4d8d525c27a359e7c7dcdcef6d6e296, schematic netlists.

| netlist, deck or file | sha256 |
|---|---|
| vcobuf | faa3607958c0356b36b7c79a953293a5cfaee4ea1b44c8cd49cb10d8d93d8b5b |
| refbuf | b3c7c96172d0b522d7a2392aca918c8b3b938ef1a4541ebb9fbe799df9624255 |
| sspd | fd4b667d7aa07e08cd789f878936d0f7eb6c951f89c46f81461398187323efe8 |
| lockdet | 8ab2118e5a107dc4e5fbd082b601417fe4331ec5b36950c79d4e4d45dbbfc59e |
| coil_pi | 14c9248c6d0c2b5aa054a5c8de5a0cc7d214646addfd38db9c29372bb4d1057f |
| vco | c0f5fb7dce97e3f329e0b7178fff143b37e45906de03ce7c15e61ede6fb52766 |
| div2q | 2c8749fe08aef467c36b1ab926c3cae8f57d1c1175166794cbb2677b95b12f67 |
| spinebuf | 02b1193508abd3ef312fd1faaf32e9db5ec18498b99531ea783af7d81fbbc554 |
| div2h | 77ee11fbba722e321e04336552e99871e2967f24d9269564b135e38500cfe85e |
| bgr | fd8bf7940d8763659699eb5aedd93b583b8720455d90ba17d1b3e3ce0fec469f |
| ldo | 02453dbfc1d50d47ca7e68fd9db135624d5eeda82dc57a30a3640665705c1117 |
| deck | 14ec66c23e05bbe50dfbd2e294427040463079d34bc514504507326d093c950d |
| tank deck | 047b752337cab14a8e52f2bbda28273c3c526047bfe8f290ed4cb93f4d951505 |
| constants | 0ba829a9bb55a5b776e204e21426f0dbbeb712e8d6fd11c7f57c27504189e229 |
| header | fe0f2a45b479879e954a6998d557bf991448f216a311ece376c1a8a47207cfea |
| models | a4f3c1a712f99068fbf103d1df19011a45d29d7f578d57fad42b4943f9385617 |
| simulator | 61d3c3d88e68c529d61d2b67422c4df8c61d504d30489cd8df212a20253c9165 |

The tank in lock (the loop bench's preset deck on bgr and ldo): 0.8817 V pp on band 3 at VI 0.9764 V, 6397.800 MHz; its band and preset decks took 39 s of CPU. In lock (the lock deck): A_s 0.1751 V/rad over a 0.20 rad step below lock, the replica's in-lock sample 15.20 mV with the phase -0.0030 rad off the banks' zero (15.73 mV at the zero), 0 chain clock toggles a window; a kicked sample carries -5.7 % into sspd's next and 0.6 % into the replica's next.

| figure | value |
|---|---|
| tank_vpp_diff | 0.881703 |
| as_v_per_rad | 0.175128 |
| lock_sample_zero_mv | 15.7268 |

| warm start | value |
|---|---|
| lock_phase_rad | -1.357255 |
| x2.cm | 0.285109 |
| x3.cm | 0.285116 |
| x2.xp | 0.260665 |
| x2.xn | 0.260888 |
| x3.xp | 0.260672 |
| x3.xn | 0.260897 |
| x1.in | 0.605042 |
| x0.xqp.t | 3.991332 |
| x0.xqn.t | 3.991493 |
| x2.held | 0.306977 |
| x3.held | 0.320236 |

| beat | offset (dphi) | g rises a period | CMP rises a period | first g rise after sample | first g fall after sample | peak sample (mV) | lowest trip (mV) | toggles a window | row |
|---|---|---|---|---|---|---|---|---|---|
| 8.33 MHz | 0.00 | 1 | 1 | 21 | 7 | 176.6 | 99.8 | 14 to 15 | met |
| 10 MHz | 0.00 | 1 | 1 | 18 | 5 | 174.9 | 104.6 | 16 to 17 | met |
| 12.5 MHz | 0.00 | 1 | 1 | 14 | 5 | 171.9 | 82.0 | 21 to 22 | met |
| 20 MHz | 0.00 | 1 | 1 | 9 | 3 | 164.1 | 115.8 | 33 to 34 | met |
| 8.33 MHz | 0.50 | 1 | 1 | 21 | 6 | 173.9 | 116.6 | 14 to 15 | met |
| 10 MHz | 0.50 | 1 | 1 | 17 | 5 | 173.7 | 99.0 | 16 to 17 | met |
| 12.5 MHz | 0.50 | 1 | 1 | 14 | 4 | 173.8 | 108.3 | 21 to 22 | met |
| 20 MHz | 0.50 | 1 | 1 | 9 | 3 | 172.8 | 146.0 | 33 to 34 | met |
| 8.33 MHz | 1.00 | 1 | 1 | 20 | 5 | 176.4 | 83.8 | 14 to 15 | met |
| 10 MHz | 1.00 | 1 | 1 | 17 | 5 | 176.1 | 118.8 | 16 to 17 | met |
| 12.5 MHz | 1.00 | 1 | 1 | 13 | 3 | 175.0 | 97.9 | 21 to 22 | met |
| 20 MHz | 1.00 | 1 | 1 | 8 | 2 | 165.4 | 101.4 | 33 to 34 | met |
| 8.33 MHz | 1.50 | 1 | 1 | 19 | 5 | 176.2 | 81.5 | 14 to 15 | met |
| 10 MHz | 1.50 | 1 | 1 | 16 | 4 | 174.5 | 83.1 | 16 to 17 | met |
| 12.5 MHz | 1.50 | 1 | 1 | 13 | 3 | 172.3 | 122.1 | 21 to 22 | met |
| 20 MHz | 1.50 | 1 | 1 | 8 | 1 | 166.9 | 135.7 | 33 to 34 | met |

| beat | worst offset (dphi) | its first rise after sample | its first fall after sample |
|---|---|---|---|
| 8.33 MHz | 0.00 | 21 | 7 |
| 10 MHz | 0.50 | 17 | 5 |
| 12.5 MHz | 0.00 | 14 | 5 |
| 20 MHz | 0.00 | 9 | 3 |

## ff

Run on commit b3f69dafa4d8d525c27a359e7c7dcdcef6d6e296, schematic netlists.

| netlist, deck or file | sha256 |
|---|---|
| vcobuf | faa3607958c0356b36b7c79a953293a5cfaee4ea1b44c8cd49cb10d8d93d8b5b |
| refbuf | b3c7c96172d0b522d7a2392aca918c8b3b938ef1a4541ebb9fbe799df9624255 |
| sspd | fd4b667d7aa07e08cd789f878936d0f7eb6c951f89c46f81461398187323efe8 |
| lockdet | 8ab2118e5a107dc4e5fbd082b601417fe4331ec5b36950c79d4e4d45dbbfc59e |
| coil_pi | 14c9248c6d0c2b5aa054a5c8de5a0cc7d214646addfd38db9c29372bb4d1057f |
| vco | c0f5fb7dce97e3f329e0b7178fff143b37e45906de03ce7c15e61ede6fb52766 |
| div2q | 2c8749fe08aef467c36b1ab926c3cae8f57d1c1175166794cbb2677b95b12f67 |
| spinebuf | 02b1193508abd3ef312fd1faaf32e9db5ec18498b99531ea783af7d81fbbc554 |
| div2h | 77ee11fbba722e321e04336552e99871e2967f24d9269564b135e38500cfe85e |
| bgr | fd8bf7940d8763659699eb5aedd93b583b8720455d90ba17d1b3e3ce0fec469f |
| ldo | 02453dbfc1d50d47ca7e68fd9db135624d5eeda82dc57a30a3640665705c1117 |
| deck | 1e06da7104f3c068de839595cc36c8fc48c85e93a0d8997a87327dd0c58fd9f4 |
| tank deck | febcc7eee36c0b6fa80103011b9ffd594ef189ca46cf7bdb3df510fb93f4659a |
| constants | 0ba829a9bb55a5b776e204e21426f0dbbeb712e8d6fd11c7f57c27504189e229 |
| header | 55c9c18aba531eb01ae5760c9a32783d504b897aadeb671f943d6048c368f9eb |
| models | a4f3c1a712f99068fbf103d1df19011a45d29d7f578d57fad42b4943f9385617 |
| simulator | 61d3c3d88e68c529d61d2b67422c4df8c61d504d30489cd8df212a20253c9165 |

The tank in lock (the loop bench's preset deck on bgr and ldo): 1.1411 V pp on band 3 at VI 1.5616 V, 6402.668 MHz; its band and preset decks took 37 s of CPU. In lock (the lock deck): A_s 0.2360 V/rad over a 0.20 rad step below lock, the replica's in-lock sample 15.88 mV with the phase 0.0102 rad off the banks' zero (13.46 mV at the zero), 0 chain clock toggles a window; a kicked sample carries -4.0 % into sspd's next and 7.5 % into the replica's next.

| figure | value |
|---|---|
| tank_vpp_diff | 1.14109 |
| as_v_per_rad | 0.236013 |
| lock_sample_zero_mv | 13.4631 |

| warm start | value |
|---|---|
| lock_phase_rad | 2.515514 |
| x2.cm | 0.315866 |
| x3.cm | 0.315864 |
| x2.xp | 0.271966 |
| x2.xn | 0.272685 |
| x3.xp | 0.271963 |
| x3.xn | 0.272683 |
| x1.in | 0.668083 |
| x0.xqp.t | 5.319043 |
| x0.xqn.t | 5.318796 |
| x2.held | 0.340399 |
| x3.held | 0.357510 |

| beat | offset (dphi) | g rises a period | CMP rises a period | first g rise after sample | first g fall after sample | peak sample (mV) | lowest trip (mV) | toggles a window | row |
|---|---|---|---|---|---|---|---|---|---|
| 8.33 MHz | 0.00 | 1 | 1 | 12 | 21 | 255.4 | 126.7 | 14 to 15 | met |
| 10 MHz | 0.00 | 1 | 1 | 10 | 18 | 253.0 | 125.1 | 16 to 17 | met |
| 12.5 MHz | 0.00 | 1 | 1 | 8 | 15 | 248.0 | 121.6 | 21 to 22 | met |
| 20 MHz | 0.00 | 1 | 1 | 5 | 9 | 237.1 | 125.6 | 33 to 34 | met |
| 8.33 MHz | 0.50 | 1 | 1 | 11 | 21 | 253.8 | 108.9 | 14 to 15 | met |
| 10 MHz | 0.50 | 1 | 1 | 9 | 17 | 252.9 | 101.7 | 16 to 17 | met |
| 12.5 MHz | 0.50 | 1 | 1 | 7 | 14 | 250.7 | 91.9 | 21 to 22 | met |
| 20 MHz | 0.50 | 1 | 1 | 5 | 9 | 242.2 | 181.1 | 33 to 34 | met |
| 8.33 MHz | 1.00 | 1 | 1 | 11 | 21 | 255.1 | 136.7 | 14 to 15 | met |
| 10 MHz | 1.00 | 1 | 1 | 9 | 17 | 251.9 | 134.3 | 16 to 17 | met |
| 12.5 MHz | 1.00 | 1 | 1 | 7 | 13 | 250.2 | 130.8 | 21 to 22 | met |
| 20 MHz | 1.00 | 1 | 1 | 4 | 8 | 240.8 | 114.9 | 33 to 34 | met |
| 8.33 MHz | 1.50 | 1 | 1 | 10 | 20 | 252.4 | 98.4 | 14 to 15 | met |
| 10 MHz | 1.50 | 1 | 1 | 8 | 17 | 253.9 | 90.6 | 16 to 17 | met |
| 12.5 MHz | 1.50 | 1 | 1 | 7 | 13 | 251.3 | 169.6 | 21 to 22 | met |
| 20 MHz | 1.50 | 1 | 1 | 4 | 8 | 243.3 | 174.6 | 33 to 34 | met |

| beat | worst offset (dphi) | its first rise after sample | its first fall after sample |
|---|---|---|---|
| 8.33 MHz | 0.00 | 12 | 21 |
| 10 MHz | 1.00 | 9 | 17 |
| 12.5 MHz | 0.00 | 8 | 15 |
| 20 MHz | 0.00 | 5 | 9 |
