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
and the lowest trip is the least of the replica's held samples that CMP's rises in the period answered.

The worst case of each beat is the one that CI's lockdet bench runs: for a beat that must raise FLAG the fewest g
rises a period, then the lowest peak, and for the 8.33 MHz beat the most rises, then the highest peak.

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
- the constants of the lockdet bench (offsets, guards, worst-case picks, spans and steps), of the vco bench, and
  the loop bench's band, target and preset-deck lines, leaving out the record's own path, note and table heads;
- the corner's header with the files it includes, every path written from a label so that runs in different
  folders agree, the kit's model files that it loads (their contents), and ngspice's version with signoff's
  start-up file and the compiled models that it loads.

CI then steps the phase below lock as the lock deck does, and fails unless its own A_s and the replica's in-lock
sample are within 2 % of the figures here. The in-lock sample is compared at the banks' zero (the replica's largest
held sample less the mean of sspd's two banks, lock_sample_zero_mv), because each deck rests a little off that zero
and the replica's samples move with it at A_s. Its count deck is scaled by its own A_s.

## typ

Run on commit 62dd429d103210332311bd3d67d3241adeede444, schematic netlists.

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
| deck | 4f6ae46e0d056241aa0bb322acfaafdea3a4ed2a000204c1a6af037b62f31676 |
| tank deck | b550532d4d7e2e1514dfb7b38633cf8d5031c8c376761e24aa48cf3249d508e2 |
| constants | 54183ad86faccb778ecd2ced47b941b865233d4064b04a13b1af62c82a984973 |
| header | c4ea938c7109bdf359b6c342b2626271c4d24461a380286f77e7461256116557 |
| models | a4f3c1a712f99068fbf103d1df19011a45d29d7f578d57fad42b4943f9385617 |
| simulator | 61d3c3d88e68c529d61d2b67422c4df8c61d504d30489cd8df212a20253c9165 |

The tank in lock (the loop bench's preset deck on bgr and ldo): 1.0505 V pp on band 3 at VI 1.2501 V, 6400.777 MHz; its band and preset decks took 72 s of CPU. In lock (the lock deck): A_s 0.1899 V/rad over a 0.20 rad step below lock, the replica's in-lock sample 13.85 mV with the phase -0.0085 rad off the banks' zero (15.47 mV at the zero), 0 chain clock toggles a window; a kicked sample carries -6.0 % into sspd's next and 3.2 % into the replica's next.

| figure | value |
|---|---|
| tank_vpp_diff | 1.05046 |
| as_v_per_rad | 0.189852 |
| lock_sample_zero_mv | 15.4658 |

| warm start | value |
|---|---|
| lock_phase_rad | -0.998555 |
| x2.cm | 0.500647 |
| x3.cm | 0.500655 |
| x2.xp | 0.469536 |
| x2.xn | 0.469901 |
| x3.xp | 0.469544 |
| x3.xn | 0.469909 |
| x1.in | 0.633685 |
| x0.xqp.t | 4.530088 |
| x0.xqn.t | 4.536480 |

| beat | offset (dphi) | g rises a period | CMP rises a period | first g rise after sample | peak sample (mV) | lowest trip (mV) | toggles a window | row |
|---|---|---|---|---|---|---|---|---|
| 8.33 MHz | 0.00 | 1 | 1 | 23 | 192.0 | 129.8 | 14 to 15 | met |
| 10 MHz | 0.00 | 1 | 1 | 19 | 193.6 | 121.2 | 16 to 17 | met |
| 12.5 MHz | 0.00 | 1 | 1 | 15 | 191.9 | 107.9 | 21 to 22 | met |
| 20 MHz | 0.00 | 1 | 1 | 0 | 187.7 | 148.1 | 33 to 34 | met |
| 8.33 MHz | 0.50 | 1 | 1 | 22 | 194.4 | 98.4 | 14 to 15 | met |
| 10 MHz | 0.50 | 1 | 1 | 18 | 193.7 | 84.6 | 16 to 17 | met |
| 12.5 MHz | 0.50 | 1 | 1 | 15 | 192.5 | 134.5 | 21 to 22 | met |
| 20 MHz | 0.50 | 1 | 1 | 9 | 178.4 | 115.0 | 33 to 34 | met |
| 8.33 MHz | 1.00 | 1 | 1 | 21 | 193.6 | 91.3 | 14 to 15 | met |
| 10 MHz | 1.00 | 1 | 1 | 18 | 194.2 | 108.5 | 16 to 17 | met |
| 12.5 MHz | 1.00 | 1 | 1 | 14 | 190.2 | 94.7 | 21 to 22 | met |
| 20 MHz | 1.00 | 1 | 1 | 9 | 191.0 | 151.2 | 33 to 34 | met |
| 8.33 MHz | 1.50 | 1 | 1 | 21 | 193.5 | 111.5 | 14 to 15 | met |
| 10 MHz | 1.50 | 1 | 1 | 17 | 191.4 | 97.9 | 16 to 17 | met |
| 12.5 MHz | 1.50 | 1 | 1 | 14 | 193.5 | 122.7 | 21 to 22 | met |
| 20 MHz | 1.50 | 1 | 1 | 8 | 186.4 | 102.4 | 33 to 34 | met |

| beat | worst offset (dphi) | its first rise after sample |
|---|---|---|
| 8.33 MHz | 0.50 | 22 |
| 10 MHz | 1.50 | 17 |
| 12.5 MHz | 1.00 | 14 |
| 20 MHz | 0.50 | 9 |

## ss

Run on commit 62dd429d103210332311bd3d67d3241adeede444, schematic netlists.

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
| deck | 965c596428f63935e08934d54fa195197115394396a6c259793a8bf6aead2dea |
| tank deck | d9287f450a6074dd493db561e5b1c83d41db97958054413bd96886f04356774b |
| constants | 54183ad86faccb778ecd2ced47b941b865233d4064b04a13b1af62c82a984973 |
| header | fe0f2a45b479879e954a6998d557bf991448f216a311ece376c1a8a47207cfea |
| models | a4f3c1a712f99068fbf103d1df19011a45d29d7f578d57fad42b4943f9385617 |
| simulator | 61d3c3d88e68c529d61d2b67422c4df8c61d504d30489cd8df212a20253c9165 |

The tank in lock (the loop bench's preset deck on bgr and ldo): 1.2117 V pp on band 3 at VI 0.9605 V, 6401.477 MHz; its band and preset decks took 64 s of CPU. In lock (the lock deck): A_s 0.1370 V/rad over a 0.20 rad step below lock, the replica's in-lock sample 12.84 mV with the phase -0.0155 rad off the banks' zero (14.97 mV at the zero), 0 chain clock toggles a window; a kicked sample carries -6.1 % into sspd's next and 0.4 % into the replica's next.

| figure | value |
|---|---|
| tank_vpp_diff | 1.21172 |
| as_v_per_rad | 0.136987 |
| lock_sample_zero_mv | 14.9678 |

| warm start | value |
|---|---|
| lock_phase_rad | -0.545300 |
| x2.cm | 0.476433 |
| x3.cm | 0.476451 |
| x2.xp | 0.430936 |
| x2.xn | 0.431218 |
| x3.xp | 0.430955 |
| x3.xn | 0.431236 |
| x1.in | 0.604968 |
| x0.xqp.t | 3.713041 |
| x0.xqn.t | 3.716579 |

| beat | offset (dphi) | g rises a period | CMP rises a period | first g rise after sample | peak sample (mV) | lowest trip (mV) | toggles a window | row |
|---|---|---|---|---|---|---|---|---|
| 8.33 MHz | 0.00 | 1 | 1 | 0 | 146.7 | 73.9 | 14 to 15 | met |
| 10 MHz | 0.00 | 1 | 1 | 1 | 147.6 | 115.2 | 16 to 17 | met |
| 12.5 MHz | 0.00 | 1 | 1 | 1 | 142.8 | 121.0 | 21 to 22 | met |
| 20 MHz | 0.00 | 1 | 1 | 1 | 139.6 | 134.0 | 33 to 34 | met |
| 8.33 MHz | 0.50 | 1 | 0 | 23 | 146.1 | none | 14 to 15 | met |
| 10 MHz | 0.50 | 1 | 1 | 0 | 146.6 | 87.8 | 16 to 17 | met |
| 12.5 MHz | 0.50 | 1 | 1 | 0 | 145.8 | 91.3 | 21 to 22 | met |
| 20 MHz | 0.50 | 1 | 1 | 0 | 141.9 | 101.6 | 33 to 34 | met |
| 8.33 MHz | 1.00 | 1 | 1 | 23 | 145.6 | 81.4 | 14 to 15 | met |
| 10 MHz | 1.00 | 1 | 0 | 19 | 146.6 | none | 16 to 17 | met |
| 12.5 MHz | 1.00 | 1 | 0 | 15 | 146.5 | none | 21 to 22 | met |
| 20 MHz | 1.00 | 1 | 0 | 9 | 136.6 | none | 33 to 34 | met |
| 8.33 MHz | 1.50 | 1 | 1 | 23 | 144.6 | 96.3 | 14 to 15 | met |
| 10 MHz | 1.50 | 1 | 1 | 19 | 148.9 | 98.2 | 16 to 17 | met |
| 12.5 MHz | 1.50 | 1 | 1 | 15 | 147.6 | 101.1 | 21 to 22 | met |
| 20 MHz | 1.50 | 1 | 1 | 9 | 143.3 | 110.1 | 33 to 34 | met |

| beat | worst offset (dphi) | its first rise after sample |
|---|---|---|
| 8.33 MHz | 0.00 | 0 |
| 10 MHz | 1.00 | 19 |
| 12.5 MHz | 0.00 | 1 |
| 20 MHz | 1.00 | 9 |

## ff

Run on commit 62dd429d103210332311bd3d67d3241adeede444, schematic netlists.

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
| deck | dee3ef757ffa310493d85ac7f300f1bcebb33d84f6d1d7c5b6b0a0c19b44032c |
| tank deck | fdc03dc7ddd87407763955faa47600d40af4405d003b48e354f6424c48a4196a |
| constants | 54183ad86faccb778ecd2ced47b941b865233d4064b04a13b1af62c82a984973 |
| header | 55c9c18aba531eb01ae5760c9a32783d504b897aadeb671f943d6048c368f9eb |
| models | a4f3c1a712f99068fbf103d1df19011a45d29d7f578d57fad42b4943f9385617 |
| simulator | 61d3c3d88e68c529d61d2b67422c4df8c61d504d30489cd8df212a20253c9165 |

The tank in lock (the loop bench's preset deck on bgr and ldo): 0.9206 V pp on band 3 at VI 1.5675 V, 6400.545 MHz; its band and preset decks took 65 s of CPU. In lock (the lock deck): A_s 0.2226 V/rad over a 0.20 rad step below lock, the replica's in-lock sample 12.68 mV with the phase -0.0018 rad off the banks' zero (13.09 mV at the zero), 0 chain clock toggles a window; a kicked sample carries -5.1 % into sspd's next and 8.5 % into the replica's next.

| figure | value |
|---|---|
| tank_vpp_diff | 0.920642 |
| as_v_per_rad | 0.222625 |
| lock_sample_zero_mv | 13.085 |

| warm start | value |
|---|---|
| lock_phase_rad | 3.027708 |
| x2.cm | 0.525332 |
| x3.cm | 0.525355 |
| x2.xp | 0.505003 |
| x2.xn | 0.505325 |
| x3.xp | 0.505031 |
| x3.xn | 0.505352 |
| x1.in | 0.668003 |
| x0.xqp.t | 5.383880 |
| x0.xqn.t | 5.393358 |

| beat | offset (dphi) | g rises a period | CMP rises a period | first g rise after sample | peak sample (mV) | lowest trip (mV) | toggles a window | row |
|---|---|---|---|---|---|---|---|---|
| 8.33 MHz | 0.00 | 1 | 1 | 14 | 220.0 | 123.3 | 14 to 15 | met |
| 10 MHz | 0.00 | 1 | 1 | 11 | 217.2 | 92.0 | 16 to 17 | met |
| 12.5 MHz | 0.00 | 1 | 1 | 9 | 216.6 | 104.2 | 21 to 22 | met |
| 20 MHz | 0.00 | 1 | 1 | 6 | 203.5 | 128.5 | 33 to 34 | met |
| 8.33 MHz | 0.50 | 1 | 1 | 13 | 219.8 | 109.1 | 14 to 15 | met |
| 10 MHz | 0.50 | 1 | 1 | 11 | 217.5 | 121.3 | 16 to 17 | met |
| 12.5 MHz | 0.50 | 1 | 1 | 9 | 214.9 | 138.6 | 21 to 22 | met |
| 20 MHz | 0.50 | 1 | 1 | 6 | 208.8 | 174.7 | 33 to 34 | met |
| 8.33 MHz | 1.00 | 1 | 1 | 13 | 218.4 | 133.9 | 14 to 15 | met |
| 10 MHz | 1.00 | 1 | 1 | 11 | 218.8 | 148.8 | 16 to 17 | met |
| 12.5 MHz | 1.00 | 1 | 1 | 8 | 215.0 | 93.6 | 21 to 22 | met |
| 20 MHz | 1.00 | 1 | 1 | 5 | 201.0 | 137.6 | 33 to 34 | met |
| 8.33 MHz | 1.50 | 1 | 1 | 12 | 219.5 | 99.3 | 14 to 15 | met |
| 10 MHz | 1.50 | 1 | 1 | 10 | 218.1 | 112.0 | 16 to 17 | met |
| 12.5 MHz | 1.50 | 1 | 1 | 8 | 213.8 | 130.1 | 21 to 22 | met |
| 20 MHz | 1.50 | 1 | 1 | 5 | 210.0 | 181.0 | 33 to 34 | met |

| beat | worst offset (dphi) | its first rise after sample |
|---|---|---|
| 8.33 MHz | 0.00 | 14 |
| 10 MHz | 0.00 | 11 |
| 12.5 MHz | 1.50 | 8 |
| 20 MHz | 1.00 | 5 |
