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

Run on commit 513e8c8d996ac0142ad69b5b5dc22b4bbdf3742b, schematic netlists.

| netlist, deck or file | sha256 |
|---|---|
| vcobuf | faa3607958c0356b36b7c79a953293a5cfaee4ea1b44c8cd49cb10d8d93d8b5b |
| refbuf | b3c7c96172d0b522d7a2392aca918c8b3b938ef1a4541ebb9fbe799df9624255 |
| sspd | 02d5adcd76b76d90eb15916beb01d079b30c75b4d3dde74d57b9859062c2649d |
| lockdet | 8558d658c445f8f508a035542ed5d81f6b1cf77f63337d776bbfa6ded9dcf72c |
| coil_pi | 14c9248c6d0c2b5aa054a5c8de5a0cc7d214646addfd38db9c29372bb4d1057f |
| vco | c0f5fb7dce97e3f329e0b7178fff143b37e45906de03ce7c15e61ede6fb52766 |
| div2q | 2c8749fe08aef467c36b1ab926c3cae8f57d1c1175166794cbb2677b95b12f67 |
| spinebuf | 02b1193508abd3ef312fd1faaf32e9db5ec18498b99531ea783af7d81fbbc554 |
| div2h | 77ee11fbba722e321e04336552e99871e2967f24d9269564b135e38500cfe85e |
| bgr | c7c3d7b35fd4cc2e0fa28ba475bac5820fbdb51d237548c38750f7182ccd6fe6 |
| ldo | 4812d1197d169a4f87fc395525ac9c1735468a0f12c723cc079b5a71625c5925 |
| deck | e3d8b75a7fdf03e9bc9ca5c15bd9df498b0b0ad0b3a0109a15626b918546ee20 |
| tank deck | 2bffae0b033d2be5430a6323cea1c556b2f536e6246f23b26515d083e062e721 |
| constants | 81dbc154c7c2d82c5912a351a0c8eaf1e48df84739c7e953dcf2ae28c88a569f |
| header | c4ea938c7109bdf359b6c342b2626271c4d24461a380286f77e7461256116557 |
| models | a4f3c1a712f99068fbf103d1df19011a45d29d7f578d57fad42b4943f9385617 |
| simulator | 61d3c3d88e68c529d61d2b67422c4df8c61d504d30489cd8df212a20253c9165 |

The tank in lock (the loop bench's preset deck on bgr and ldo): 1.0503 V pp on band 3 at VI 1.2489 V, 6400.571 MHz; its band and preset decks took 34 s of CPU. In lock (the lock deck): A_s 0.1885 V/rad over a 0.20 rad step below lock, the replica's in-lock sample 14.19 mV with the phase -0.0085 rad off the banks' zero (15.79 mV at the zero), 0 chain clock toggles a window; a kicked sample carries -6.0 % into sspd's next and 3.2 % into the replica's next. The decks lock, refhigh, refstop, sweep0, sweep1, sweep2, sweep3 were not run again: their waveforms are those of earlier sweep runs of the same deck texts (bench/lockdet.py --reuse).

| figure | value |
|---|---|
| tank_vpp_diff | 1.05032 |
| as_v_per_rad | 0.188462 |
| lock_sample_zero_mv | 15.7936 |

| warm start | value |
|---|---|
| lock_phase_rad | -1.001467 |
| x2.cm | 0.500661 |
| x3.cm | 0.500669 |
| x2.xp | 0.469281 |
| x2.xn | 0.469662 |
| x3.xp | 0.469290 |
| x3.xn | 0.469671 |
| x1.in | 0.633686 |
| x0.xqp.t | 4.527521 |
| x0.xqn.t | 4.532351 |

| beat | offset (dphi) | g rises a period | CMP rises a period | first g rise after sample | first g fall after sample | peak sample (mV) | lowest trip (mV) | toggles a window | row |
|---|---|---|---|---|---|---|---|---|---|
| 8.33 MHz | 0.00 | 1 | 1 | 23 | 8 | 192.1 | 129.7 | 14 to 15 | met |
| 10 MHz | 0.00 | 1 | 1 | 19 | 7 | 193.5 | 121.1 | 16 to 17 | met |
| 12.5 MHz | 0.00 | 1 | 1 | 15 | 5 | 191.1 | 107.9 | 21 to 22 | met |
| 20 MHz | 0.00 | 1 | 1 | 0 | 4 | 188.2 | 148.5 | 33 to 34 | met |
| 8.33 MHz | 0.50 | 1 | 1 | 22 | 7 | 194.1 | 98.6 | 14 to 15 | met |
| 10 MHz | 0.50 | 1 | 1 | 18 | 6 | 193.0 | 84.8 | 16 to 17 | met |
| 12.5 MHz | 0.50 | 1 | 1 | 15 | 5 | 193.0 | 134.4 | 21 to 22 | met |
| 20 MHz | 0.50 | 1 | 1 | 9 | 3 | 178.0 | 114.9 | 33 to 34 | met |
| 8.33 MHz | 1.00 | 1 | 1 | 21 | 7 | 194.0 | 91.5 | 14 to 15 | met |
| 10 MHz | 1.00 | 1 | 1 | 18 | 6 | 194.7 | 108.7 | 16 to 17 | met |
| 12.5 MHz | 1.00 | 1 | 1 | 14 | 5 | 190.5 | 95.0 | 21 to 22 | met |
| 20 MHz | 1.00 | 1 | 1 | 9 | 3 | 190.9 | 151.1 | 33 to 34 | met |
| 8.33 MHz | 1.50 | 1 | 1 | 21 | 7 | 194.0 | 111.5 | 14 to 15 | met |
| 10 MHz | 1.50 | 1 | 1 | 17 | 5 | 191.6 | 98.0 | 16 to 17 | met |
| 12.5 MHz | 1.50 | 1 | 1 | 14 | 4 | 193.4 | 123.1 | 21 to 22 | met |
| 20 MHz | 1.50 | 1 | 1 | 8 | 2 | 185.1 | 102.6 | 33 to 34 | met |

| beat | worst offset (dphi) | its first rise after sample | its first fall after sample |
|---|---|---|---|
| 8.33 MHz | 0.50 | 22 | 7 |
| 10 MHz | 1.50 | 17 | 5 |
| 12.5 MHz | 1.00 | 14 | 5 |
| 20 MHz | 0.50 | 9 | 3 |

## ss

Run on commit 513e8c8d996ac0142ad69b5b5dc22b4bbdf3742b, schematic netlists.

| netlist, deck or file | sha256 |
|---|---|
| vcobuf | faa3607958c0356b36b7c79a953293a5cfaee4ea1b44c8cd49cb10d8d93d8b5b |
| refbuf | b3c7c96172d0b522d7a2392aca918c8b3b938ef1a4541ebb9fbe799df9624255 |
| sspd | 02d5adcd76b76d90eb15916beb01d079b30c75b4d3dde74d57b9859062c2649d |
| lockdet | 8558d658c445f8f508a035542ed5d81f6b1cf77f63337d776bbfa6ded9dcf72c |
| coil_pi | 14c9248c6d0c2b5aa054a5c8de5a0cc7d214646addfd38db9c29372bb4d1057f |
| vco | c0f5fb7dce97e3f329e0b7178fff143b37e45906de03ce7c15e61ede6fb52766 |
| div2q | 2c8749fe08aef467c36b1ab926c3cae8f57d1c1175166794cbb2677b95b12f67 |
| spinebuf | 02b1193508abd3ef312fd1faaf32e9db5ec18498b99531ea783af7d81fbbc554 |
| div2h | 77ee11fbba722e321e04336552e99871e2967f24d9269564b135e38500cfe85e |
| bgr | c7c3d7b35fd4cc2e0fa28ba475bac5820fbdb51d237548c38750f7182ccd6fe6 |
| ldo | 4812d1197d169a4f87fc395525ac9c1735468a0f12c723cc079b5a71625c5925 |
| deck | 82d3330513f92be26bfb1939d6b70db3bcd4b0390b68de7cec4cb4098b363a95 |
| tank deck | 047b752337cab14a8e52f2bbda28273c3c526047bfe8f290ed4cb93f4d951505 |
| constants | 81dbc154c7c2d82c5912a351a0c8eaf1e48df84739c7e953dcf2ae28c88a569f |
| header | fe0f2a45b479879e954a6998d557bf991448f216a311ece376c1a8a47207cfea |
| models | a4f3c1a712f99068fbf103d1df19011a45d29d7f578d57fad42b4943f9385617 |
| simulator | 61d3c3d88e68c529d61d2b67422c4df8c61d504d30489cd8df212a20253c9165 |

The tank in lock (the loop bench's preset deck on bgr and ldo): 1.2127 V pp on band 3 at VI 0.9318 V, 6397.506 MHz; its band and preset decks took 44 s of CPU. In lock (the lock deck): A_s 0.1377 V/rad over a 0.20 rad step below lock, the replica's in-lock sample 12.97 mV with the phase -0.0146 rad off the banks' zero (14.98 mV at the zero), 0 chain clock toggles a window; a kicked sample carries -6.1 % into sspd's next and 0.4 % into the replica's next. The decks lock, refhigh, refstop, sweep0, sweep1, sweep2, sweep3 were not run again: their waveforms are those of earlier sweep runs of the same deck texts (bench/lockdet.py --reuse).

| figure | value |
|---|---|
| tank_vpp_diff | 1.21271 |
| as_v_per_rad | 0.137693 |
| lock_sample_zero_mv | 14.9834 |

| warm start | value |
|---|---|
| lock_phase_rad | -0.545335 |
| x2.cm | 0.476453 |
| x3.cm | 0.476470 |
| x2.xp | 0.430451 |
| x2.xn | 0.430814 |
| x3.xp | 0.430469 |
| x3.xn | 0.430831 |
| x1.in | 0.604970 |
| x0.xqp.t | 3.701860 |
| x0.xqn.t | 3.706587 |

| beat | offset (dphi) | g rises a period | CMP rises a period | first g rise after sample | first g fall after sample | peak sample (mV) | lowest trip (mV) | toggles a window | row |
|---|---|---|---|---|---|---|---|---|---|
| 8.33 MHz | 0.00 | 1 | 1 | 0 | 9 | 146.2 | 74.1 | 14 to 15 | met |
| 10 MHz | 0.00 | 1 | 1 | 1 | 8 | 147.1 | 115.5 | 16 to 17 | met |
| 12.5 MHz | 0.00 | 1 | 1 | 1 | 7 | 142.1 | 121.2 | 21 to 22 | met |
| 20 MHz | 0.00 | 1 | 1 | 1 | 4 | 139.5 | 134.0 | 33 to 34 | met |
| 8.33 MHz | 0.50 | 1 | 0 | 23 | 9 | 145.8 | none | 14 to 15 | met |
| 10 MHz | 0.50 | 1 | 1 | 0 | 7 | 145.9 | 88.1 | 16 to 17 | met |
| 12.5 MHz | 0.50 | 1 | 1 | 0 | 6 | 145.3 | 91.5 | 21 to 22 | met |
| 20 MHz | 0.50 | 1 | 1 | 0 | 4 | 141.3 | 101.7 | 33 to 34 | met |
| 8.33 MHz | 1.00 | 1 | 1 | 23 | 8 | 144.8 | 81.7 | 14 to 15 | met |
| 10 MHz | 1.00 | 1 | 0 | 19 | 7 | 146.2 | none | 16 to 17 | met |
| 12.5 MHz | 1.00 | 1 | 0 | 15 | 5 | 146.2 | none | 21 to 22 | met |
| 20 MHz | 1.00 | 1 | 0 | 9 | 3 | 136.0 | none | 33 to 34 | met |
| 8.33 MHz | 1.50 | 1 | 1 | 23 | 8 | 144.2 | 96.6 | 14 to 15 | met |
| 10 MHz | 1.50 | 1 | 1 | 19 | 7 | 148.5 | 98.5 | 16 to 17 | met |
| 12.5 MHz | 1.50 | 1 | 1 | 15 | 5 | 147.0 | 101.4 | 21 to 22 | met |
| 20 MHz | 1.50 | 1 | 1 | 9 | 3 | 142.8 | 110.4 | 33 to 34 | met |

| beat | worst offset (dphi) | its first rise after sample | its first fall after sample |
|---|---|---|---|
| 8.33 MHz | 0.00 | 0 | 9 |
| 10 MHz | 0.50 | 0 | 7 |
| 12.5 MHz | 0.00 | 1 | 7 |
| 20 MHz | 1.00 | 9 | 3 |

## ff

Run on commit 513e8c8d996ac0142ad69b5b5dc22b4bbdf3742b, schematic netlists.

| netlist, deck or file | sha256 |
|---|---|
| vcobuf | faa3607958c0356b36b7c79a953293a5cfaee4ea1b44c8cd49cb10d8d93d8b5b |
| refbuf | b3c7c96172d0b522d7a2392aca918c8b3b938ef1a4541ebb9fbe799df9624255 |
| sspd | 02d5adcd76b76d90eb15916beb01d079b30c75b4d3dde74d57b9859062c2649d |
| lockdet | 8558d658c445f8f508a035542ed5d81f6b1cf77f63337d776bbfa6ded9dcf72c |
| coil_pi | 14c9248c6d0c2b5aa054a5c8de5a0cc7d214646addfd38db9c29372bb4d1057f |
| vco | c0f5fb7dce97e3f329e0b7178fff143b37e45906de03ce7c15e61ede6fb52766 |
| div2q | 2c8749fe08aef467c36b1ab926c3cae8f57d1c1175166794cbb2677b95b12f67 |
| spinebuf | 02b1193508abd3ef312fd1faaf32e9db5ec18498b99531ea783af7d81fbbc554 |
| div2h | 77ee11fbba722e321e04336552e99871e2967f24d9269564b135e38500cfe85e |
| bgr | c7c3d7b35fd4cc2e0fa28ba475bac5820fbdb51d237548c38750f7182ccd6fe6 |
| ldo | 4812d1197d169a4f87fc395525ac9c1735468a0f12c723cc079b5a71625c5925 |
| deck | 64c64f35889ea4a4e878f337e91d3c6702cc44c449f6a4db1d10a35817012375 |
| tank deck | febcc7eee36c0b6fa80103011b9ffd594ef189ca46cf7bdb3df510fb93f4659a |
| constants | 81dbc154c7c2d82c5912a351a0c8eaf1e48df84739c7e953dcf2ae28c88a569f |
| header | 55c9c18aba531eb01ae5760c9a32783d504b897aadeb671f943d6048c368f9eb |
| models | a4f3c1a712f99068fbf103d1df19011a45d29d7f578d57fad42b4943f9385617 |
| simulator | 61d3c3d88e68c529d61d2b67422c4df8c61d504d30489cd8df212a20253c9165 |

The tank in lock (the loop bench's preset deck on bgr and ldo): 0.9208 V pp on band 3 at VI 1.5798 V, 6403.102 MHz; its band and preset decks took 39 s of CPU. In lock (the lock deck): A_s 0.2182 V/rad over a 0.20 rad step below lock, the replica's in-lock sample 12.73 mV with the phase -0.0012 rad off the banks' zero (12.99 mV at the zero), 0 chain clock toggles a window; a kicked sample carries -4.8 % into sspd's next and 8.6 % into the replica's next. The decks lock, refhigh, refstop, sweep0, sweep1, sweep2, sweep3 were not run again: their waveforms are those of earlier sweep runs of the same deck texts (bench/lockdet.py --reuse).

| figure | value |
|---|---|
| tank_vpp_diff | 0.920797 |
| as_v_per_rad | 0.218197 |
| lock_sample_zero_mv | 12.9927 |

| warm start | value |
|---|---|
| lock_phase_rad | 3.004750 |
| x2.cm | 0.525323 |
| x3.cm | 0.525345 |
| x2.xp | 0.504778 |
| x2.xn | 0.505094 |
| x3.xp | 0.504804 |
| x3.xn | 0.505119 |
| x1.in | 0.668002 |
| x0.xqp.t | 5.359333 |
| x0.xqn.t | 5.367565 |

| beat | offset (dphi) | g rises a period | CMP rises a period | first g rise after sample | first g fall after sample | peak sample (mV) | lowest trip (mV) | toggles a window | row |
|---|---|---|---|---|---|---|---|---|---|
| 8.33 MHz | 0.00 | 1 | 1 | 13 | 23 | 219.2 | 87.2 | 14 to 15 | met |
| 10 MHz | 0.00 | 1 | 1 | 11 | 19 | 217.8 | 95.3 | 16 to 17 | met |
| 12.5 MHz | 0.00 | 1 | 1 | 9 | 0 | 215.3 | 107.3 | 21 to 22 | met |
| 20 MHz | 0.00 | 1 | 1 | 6 | 0 | 205.2 | 132.1 | 33 to 34 | met |
| 8.33 MHz | 0.50 | 1 | 1 | 13 | 23 | 221.0 | 112.4 | 14 to 15 | met |
| 10 MHz | 0.50 | 1 | 1 | 11 | 19 | 217.5 | 124.6 | 16 to 17 | met |
| 12.5 MHz | 0.50 | 1 | 1 | 9 | 15 | 216.3 | 141.8 | 21 to 22 | met |
| 20 MHz | 0.50 | 1 | 1 | 5 | 9 | 209.4 | 90.1 | 33 to 34 | met |
| 8.33 MHz | 1.00 | 1 | 1 | 13 | 22 | 219.0 | 137.0 | 14 to 15 | met |
| 10 MHz | 1.00 | 1 | 1 | 10 | 19 | 217.4 | 85.4 | 16 to 17 | met |
| 12.5 MHz | 1.00 | 1 | 1 | 8 | 15 | 215.6 | 97.7 | 21 to 22 | met |
| 20 MHz | 1.00 | 1 | 1 | 5 | 9 | 202.0 | 140.3 | 33 to 34 | met |
| 8.33 MHz | 1.50 | 1 | 1 | 12 | 22 | 219.3 | 103.4 | 14 to 15 | met |
| 10 MHz | 1.50 | 1 | 1 | 10 | 18 | 219.4 | 116.1 | 16 to 17 | met |
| 12.5 MHz | 1.50 | 1 | 1 | 8 | 14 | 214.1 | 134.1 | 21 to 22 | met |
| 20 MHz | 1.50 | 1 | 1 | 5 | 9 | 208.9 | 183.4 | 33 to 34 | met |

| beat | worst offset (dphi) | its first rise after sample | its first fall after sample |
|---|---|---|---|
| 8.33 MHz | 0.50 | 13 | 23 |
| 10 MHz | 1.00 | 10 | 19 |
| 12.5 MHz | 1.50 | 8 | 14 |
| 20 MHz | 1.00 | 5 | 9 |
