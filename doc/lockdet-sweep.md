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

Run on commit 943d74cce7ff1814a5096de19a2129c11bb0a155, schematic netlists.

| netlist, deck or file | sha256 |
|---|---|
| vcobuf | faa3607958c0356b36b7c79a953293a5cfaee4ea1b44c8cd49cb10d8d93d8b5b |
| refbuf | b3c7c96172d0b522d7a2392aca918c8b3b938ef1a4541ebb9fbe799df9624255 |
| sspd | f6a5307043b3b04d100ac20afe865e619280d92fa224d76d851fccfea33a049d |
| lockdet | a8da512d2bf2107f4fd17e3f15ccad246e8ee496aab63f262c4dc56d9db8666a |
| coil_pi | 14c9248c6d0c2b5aa054a5c8de5a0cc7d214646addfd38db9c29372bb4d1057f |
| vco | e5b6e97f6029eb71d60c854b72bce0d93765e52e314f49d4ee7f2cbf36f83e0a |
| div2q | 3f5f2611f19c15a37d42b1a456432bcf69773100e41495099072365ebe24170f |
| spinebuf | 02b1193508abd3ef312fd1faaf32e9db5ec18498b99531ea783af7d81fbbc554 |
| div2h | 60c03a6821d088820ac52374df740e6ec5dac8d3979b4f799c740f6c8ff5e188 |
| bgr | 958b910868be2197edd2ad4b7628e50fc85cc6b6ce4745b3a2772b8bc8d8a538 |
| ldo | 743d534758bff5fa423e269c6a744e76373e76bda01efe9d3cd3c735d8bc0a73 |
| deck | 5d60ffb62ba1eef77e4660e39f4a83d5bda63e8733202495c9794e9248ed2575 |
| tank deck | 5ac572abaac98bb9931b110065f4495e83fc430a93f396063a173357d4e9a5b6 |
| constants | 800192c4835d9b938a949f15c01aca0981f1329d47eea67761f4729a8991a028 |
| header | c4ea938c7109bdf359b6c342b2626271c4d24461a380286f77e7461256116557 |
| models | a4f3c1a712f99068fbf103d1df19011a45d29d7f578d57fad42b4943f9385617 |
| simulator | 61d3c3d88e68c529d61d2b67422c4df8c61d504d30489cd8df212a20253c9165 |

The tank in lock (the loop bench's preset deck on bgr and ldo): 1.0857 V pp on band 3 at VI 1.3235 V, 6400.462 MHz; its band and preset decks took 51 s of CPU. In lock (the lock deck): A_s 0.1895 V/rad over a 0.20 rad step below lock, the replica's in-lock sample 12.75 mV with the phase -0.0170 rad off the banks' zero (15.97 mV at the zero), 0 chain clock toggles a window; a kicked sample carries -10.6 % into sspd's next and -1.6 % into the replica's next.

| figure | value |
|---|---|
| tank_vpp_diff | 1.0857 |
| as_v_per_rad | 0.189471 |
| lock_sample_zero_mv | 15.9671 |

| warm start | value |
|---|---|
| lock_phase_rad | -0.989100 |
| x2.cm | 0.505637 |
| x3.cm | 0.505826 |
| x2.xp | 0.472306 |
| x2.xn | 0.472671 |
| x3.xp | 0.472524 |
| x3.xn | 0.472878 |
| x1.in | 0.633574 |
| x0.xqp.t | 4.506508 |
| x0.xqn.t | 4.512057 |

| beat | offset (dphi) | g rises a period | CMP rises a period | first g rise after sample | peak sample (mV) | lowest trip (mV) | toggles a window | row |
|---|---|---|---|---|---|---|---|---|
| 8.33 MHz | 0.00 | 1 | 1 | 23 | 188.7 | 121.0 | 14 to 15 | met |
| 10 MHz | 0.00 | 1 | 1 | 19 | 189.0 | 113.2 | 16 to 17 | met |
| 12.5 MHz | 0.00 | 1 | 1 | 15 | 187.8 | 101.9 | 21 to 22 | met |
| 20 MHz | 0.00 | 1 | 1 | 0 | 184.4 | 143.2 | 33 to 34 | met |
| 8.33 MHz | 0.50 | 1 | 1 | 22 | 191.3 | 89.6 | 14 to 15 | met |
| 10 MHz | 0.50 | 1 | 1 | 19 | 190.5 | 132.6 | 16 to 17 | met |
| 12.5 MHz | 0.50 | 1 | 1 | 15 | 188.6 | 127.7 | 21 to 22 | met |
| 20 MHz | 0.50 | 1 | 1 | 9 | 175.4 | 114.6 | 33 to 34 | met |
| 8.33 MHz | 1.00 | 1 | 1 | 21 | 190.6 | 83.3 | 14 to 15 | met |
| 10 MHz | 1.00 | 1 | 1 | 18 | 190.9 | 100.0 | 16 to 17 | met |
| 12.5 MHz | 1.00 | 1 | 1 | 14 | 187.7 | 87.9 | 21 to 22 | met |
| 20 MHz | 1.00 | 1 | 1 | 9 | 187.4 | 149.2 | 33 to 34 | met |
| 8.33 MHz | 1.50 | 1 | 1 | 21 | 190.4 | 103.1 | 14 to 15 | met |
| 10 MHz | 1.50 | 1 | 1 | 17 | 189.2 | 90.4 | 16 to 17 | met |
| 12.5 MHz | 1.50 | 1 | 1 | 14 | 189.3 | 115.1 | 21 to 22 | met |
| 20 MHz | 1.50 | 1 | 1 | 8 | 183.6 | 101.4 | 33 to 34 | met |

| beat | worst offset (dphi) | its first rise after sample |
|---|---|---|
| 8.33 MHz | 0.50 | 22 |
| 10 MHz | 0.00 | 19 |
| 12.5 MHz | 1.00 | 14 |
| 20 MHz | 0.50 | 9 |

## ss

Run on commit 3d75bfb121fe4365d7220d9590d61018d3c172c0, schematic netlists.

| netlist, deck or file | sha256 |
|---|---|
| vcobuf | faa3607958c0356b36b7c79a953293a5cfaee4ea1b44c8cd49cb10d8d93d8b5b |
| refbuf | b3c7c96172d0b522d7a2392aca918c8b3b938ef1a4541ebb9fbe799df9624255 |
| sspd | f6a5307043b3b04d100ac20afe865e619280d92fa224d76d851fccfea33a049d |
| lockdet | a8da512d2bf2107f4fd17e3f15ccad246e8ee496aab63f262c4dc56d9db8666a |
| coil_pi | 14c9248c6d0c2b5aa054a5c8de5a0cc7d214646addfd38db9c29372bb4d1057f |
| vco | e5b6e97f6029eb71d60c854b72bce0d93765e52e314f49d4ee7f2cbf36f83e0a |
| div2q | 3f5f2611f19c15a37d42b1a456432bcf69773100e41495099072365ebe24170f |
| spinebuf | 02b1193508abd3ef312fd1faaf32e9db5ec18498b99531ea783af7d81fbbc554 |
| div2h | 60c03a6821d088820ac52374df740e6ec5dac8d3979b4f799c740f6c8ff5e188 |
| bgr | 958b910868be2197edd2ad4b7628e50fc85cc6b6ce4745b3a2772b8bc8d8a538 |
| ldo | 743d534758bff5fa423e269c6a744e76373e76bda01efe9d3cd3c735d8bc0a73 |
| deck | 5513f051368086d474b2d2b74a4501eee15de6a338f5e5ea7b0915b73504b736 |
| tank deck | 8598cc016ea5c789f43b634da4680e1a0aa0133f46565b59ef0d620ab8df2443 |
| constants | 800192c4835d9b938a949f15c01aca0981f1329d47eea67761f4729a8991a028 |
| header | fe0f2a45b479879e954a6998d557bf991448f216a311ece376c1a8a47207cfea |
| models | a4f3c1a712f99068fbf103d1df19011a45d29d7f578d57fad42b4943f9385617 |
| simulator | 61d3c3d88e68c529d61d2b67422c4df8c61d504d30489cd8df212a20253c9165 |

The tank in lock (the loop bench's preset deck on bgr and ldo): 1.2478 V pp on band 3 at VI 1.1047 V, 6394.144 MHz; its band and preset decks took 73 s of CPU. The lock deck failed: settled_change: held samples still move by 0.001295 V in one period. The chain did not count exactly 16 toggles to FLAG, so no window count can be met.

| figure | value |
|---|---|
| tank_vpp_diff | 1.24783 |

| beat | offset (dphi) | g rises a period | CMP rises a period | first g rise after sample | peak sample (mV) | lowest trip (mV) | toggles a window | row |
|---|---|---|---|---|---|---|---|---|
| 8.33 MHz | 0.00 | 1 | 1 | 1 | 135.9 | 72.5 | 14 to 15 | missed |
| 10 MHz | 0.00 | 1 | 1 | 1 | 140.2 | 108.6 | 16 to 17 | missed |
| 12.5 MHz | 0.00 | 1 | 1 | 1 | 137.3 | 115.5 | 21 to 22 | missed |
| 20 MHz | 0.00 | 1 | 1 | 1 | 134.4 | 130.0 | 33 to 34 | missed |
| 8.33 MHz | 0.50 | 1 | 1 | 0 | 135.5 | 85.0 | 14 to 15 | missed |
| 10 MHz | 0.50 | 1 | 1 | 0 | 139.4 | 81.3 | 16 to 17 | missed |
| 12.5 MHz | 0.50 | 1 | 1 | 0 | 139.8 | 85.5 | 21 to 22 | missed |
| 20 MHz | 0.50 | 1 | 1 | 0 | 138.4 | 97.3 | 33 to 34 | missed |
| 8.33 MHz | 1.00 | 1 | 0 | 23 | 134.4 | none | 14 to 15 | missed |
| 10 MHz | 1.00 | 1 | 0 | 19 | 139.0 | none | 16 to 17 | missed |
| 12.5 MHz | 1.00 | 1 | 1 | 0 | 141.1 | 80.7 | 21 to 22 | missed |
| 20 MHz | 1.00 | 1 | 1 | 0 | 132.7 | 82.9 | 33 to 34 | missed |
| 8.33 MHz | 1.50 | 1 | 1 | 23 | 134.0 | 88.8 | 14 to 15 | missed |
| 10 MHz | 1.50 | 1 | 1 | 19 | 141.6 | 91.8 | 16 to 17 | missed |
| 12.5 MHz | 1.50 | 1 | 1 | 15 | 142.6 | 96.1 | 21 to 22 | missed |
| 20 MHz | 1.50 | 1 | 1 | 9 | 138.9 | 109.1 | 33 to 34 | missed |

| beat | worst offset (dphi) | its first rise after sample |
|---|---|---|
| 8.33 MHz | 0.00 | 1 |
| 10 MHz | 1.00 | 19 |
| 12.5 MHz | 0.00 | 1 |
| 20 MHz | 1.00 | 0 |

## ff

Run on commit 54abebb16c3e4f52af6c25d996ca14c63d96004e, schematic netlists.

| netlist, deck or file | sha256 |
|---|---|
| vcobuf | faa3607958c0356b36b7c79a953293a5cfaee4ea1b44c8cd49cb10d8d93d8b5b |
| refbuf | b3c7c96172d0b522d7a2392aca918c8b3b938ef1a4541ebb9fbe799df9624255 |
| sspd | f6a5307043b3b04d100ac20afe865e619280d92fa224d76d851fccfea33a049d |
| lockdet | a8da512d2bf2107f4fd17e3f15ccad246e8ee496aab63f262c4dc56d9db8666a |
| coil_pi | 14c9248c6d0c2b5aa054a5c8de5a0cc7d214646addfd38db9c29372bb4d1057f |
| vco | e5b6e97f6029eb71d60c854b72bce0d93765e52e314f49d4ee7f2cbf36f83e0a |
| div2q | 3f5f2611f19c15a37d42b1a456432bcf69773100e41495099072365ebe24170f |
| spinebuf | 02b1193508abd3ef312fd1faaf32e9db5ec18498b99531ea783af7d81fbbc554 |
| div2h | 60c03a6821d088820ac52374df740e6ec5dac8d3979b4f799c740f6c8ff5e188 |
| bgr | 958b910868be2197edd2ad4b7628e50fc85cc6b6ce4745b3a2772b8bc8d8a538 |
| ldo | 743d534758bff5fa423e269c6a744e76373e76bda01efe9d3cd3c735d8bc0a73 |
| deck | 0f06eaa5383df672a675d79966b77d2abec740f37bb017487c7bf5aeb6d4549a |
| tank deck | 2c560a21e89d83eb78c7e0a46c08356a4a32cb0cce01afa888fd13a0c2f793a7 |
| constants | 800192c4835d9b938a949f15c01aca0981f1329d47eea67761f4729a8991a028 |
| header | 55c9c18aba531eb01ae5760c9a32783d504b897aadeb671f943d6048c368f9eb |
| models | a4f3c1a712f99068fbf103d1df19011a45d29d7f578d57fad42b4943f9385617 |
| simulator | 61d3c3d88e68c529d61d2b67422c4df8c61d504d30489cd8df212a20253c9165 |

The tank in lock (the loop bench's preset deck on bgr and ldo): 0.9565 V pp on band 3 at VI 1.6234 V, 6402.571 MHz; its band and preset decks took 76 s of CPU. In lock (the lock deck): A_s 0.2244 V/rad over a 0.20 rad step below lock, the replica's in-lock sample 13.66 mV with the phase -0.0000 rad off the banks' zero (13.66 mV at the zero), 0 chain clock toggles a window; a kicked sample carries -9.9 % into sspd's next and 3.5 % into the replica's next. The chain did not count exactly 16 toggles to FLAG, so no window count can be met.

| figure | value |
|---|---|
| tank_vpp_diff | 0.956488 |
| as_v_per_rad | 0.224409 |
| lock_sample_zero_mv | 13.662 |

| warm start | value |
|---|---|
| lock_phase_rad | 3.043103 |
| x2.cm | 0.526835 |
| x3.cm | 0.527032 |
| x2.xp | 0.503996 |
| x2.xn | 0.504358 |
| x3.xp | 0.504227 |
| x3.xn | 0.504586 |
| x1.in | 0.668061 |
| x0.xqp.t | 5.338481 |
| x0.xqn.t | 5.356937 |

| beat | offset (dphi) | g rises a period | CMP rises a period | first g rise after sample | peak sample (mV) | lowest trip (mV) | toggles a window | row |
|---|---|---|---|---|---|---|---|---|
| 8.33 MHz | 0.00 | 1 | 1 | 14 | 216.9 | 114.2 | 14 to 15 | missed |
| 10 MHz | 0.00 | 1 | 1 | 12 | 212.9 | 129.6 | 16 to 17 | missed |
| 12.5 MHz | 0.00 | 1 | 1 | 9 | 209.8 | 96.8 | 21 to 22 | missed |
| 20 MHz | 0.00 | 1 | 1 | 6 | 198.5 | 125.1 | 33 to 34 | missed |
| 8.33 MHz | 0.50 | 1 | 1 | 13 | 215.6 | 100.2 | 14 to 15 | missed |
| 10 MHz | 0.50 | 1 | 1 | 11 | 210.6 | 112.2 | 16 to 17 | missed |
| 12.5 MHz | 0.50 | 1 | 1 | 9 | 207.2 | 130.0 | 21 to 22 | missed |
| 20 MHz | 0.50 | 2 | 2 | 6 | 203.1 | 168.4 | 66 to 68 | missed |
| 8.33 MHz | 1.00 | 1 | 1 | 13 | 215.7 | 124.4 | 14 to 15 | missed |
| 10 MHz | 1.00 | 1 | 1 | 11 | 213.9 | 139.7 | 16 to 17 | missed |
| 12.5 MHz | 1.00 | 2 | 2 | 9 | 208.7 | 160.0 | 42 to 43 | missed |
| 20 MHz | 1.00 | 1 | 1 | 5 | 194.5 | 134.3 | 33 to 34 | missed |
| 8.33 MHz | 1.50 | 1 | 1 | 12 | 214.6 | 89.6 | 14 to 15 | missed |
| 10 MHz | 1.50 | 1 | 1 | 10 | 212.2 | 101.9 | 16 to 17 | missed |
| 12.5 MHz | 1.50 | 1 | 1 | 8 | 205.2 | 120.2 | 21 to 22 | missed |
| 20 MHz | 1.50 | 1 | 1 | 5 | 203.2 | 175.2 | 33 to 34 | missed |

| beat | worst offset (dphi) | its first rise after sample |
|---|---|---|
| 8.33 MHz | 0.00 | 14 |
| 10 MHz | 0.50 | 11 |
| 12.5 MHz | 1.50 | 8 |
| 20 MHz | 1.00 | 5 |
