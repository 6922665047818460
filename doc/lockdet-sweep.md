# Lock detector beat sweep

This record is written by the lockdet bench's sweep run (bench/lockdet.py, `make lockdet-sweep CORNER=typ`), one
corner at a time, and is not edited by hand.

At each corner the sweep runs every beat of the lockdet bench (8.33, 10, 12.5 and 20 MHz) over one whole period at
every offset to the sampling grid listed, on the schematic netlists of vcobuf, refbuf, sspd and lockdet. An offset u
puts bank A's samples at beat phases (u + 2j) dphi and bank B's at (u + 2j + 1) dphi, where dphi = 2 pi f_beat T_ref
is the step between successive samples, so offsets over [0, 2) cover both banks. The window counts take every
release time of the logic's 1.7 us window over the period, and the row is the lockdet bench's (FLAG at 10, 12.5 and
20 MHz, none at 8.33 MHz). A peak sample is the replica's largest held sample in the period.

The toggles are the rises of g, the clock of lockdet's toggle chain, at VDD/2. CMP's rises are listed beside them,
and the lowest trip is the least of the replica's held samples that CMP's rises in the period answered.

The worst case of each beat is the one that CI's lockdet bench runs: for a beat that must raise FLAG the fewest g
rises a period, then the lowest peak, and for the 8.33 MHz beat the most rises, then the highest peak. CI fails when
the sha256 of a covered block in its netlist, or of its deck code, differs from the corner's record here.

CI's deck starts from the warm start recorded here, taken from the lock deck at the end of its quiet stretch: the
settled lock phase (the phase at which the loop opened, less the residual that the banks' mean sample gives over
A_s), the means over the last two logic cycles of the re-bias nodes cm of sspd (x2) and lockdet's replica (x3) and
of vcobuf's thermal nodes (x0, kelvin above ambient), and for each coupled node (xp and xn of x2 and x3, refbuf's
input in) its driving node's voltage at the operating point less the mean voltage across its coupling capacitor.

## typ

Run on commit 2f9d85cf68256ba315e9c4342ede40442ccc3579, schematic netlists.

| netlist | sha256 |
|---|---|
| vcobuf | faa3607958c0356b36b7c79a953293a5cfaee4ea1b44c8cd49cb10d8d93d8b5b |
| refbuf | b3c7c96172d0b522d7a2392aca918c8b3b938ef1a4541ebb9fbe799df9624255 |
| sspd | f6a5307043b3b04d100ac20afe865e619280d92fa224d76d851fccfea33a049d |
| lockdet | a8da512d2bf2107f4fd17e3f15ccad246e8ee496aab63f262c4dc56d9db8666a |
| deck | f36383949519bd070002d20344fb9633060911d23870598032c4f9a7fec7e3a5 |

In lock (the lock deck): A_s 0.1876 V/rad over a 0.20 rad step below lock, the replica's in-lock sample 12.7 mV, 0 chain clock toggles a window; a kicked sample carries -10.6 % into sspd's next and -1.5 % into the replica's next. The decks count, lock, refhigh, refstop, sweep0, sweep1, sweep2, sweep3 were not run again: their waveforms are those of earlier sweep runs of the same deck texts (bench/lockdet.py --reuse).

| lock deck figure | value |
|---|---|
| as_v_per_rad | 0.187582 |

| warm start | value |
|---|---|
| lock_phase_rad | -0.988284 |
| x2.cm | 0.505481 |
| x3.cm | 0.505671 |
| x2.xp | 0.473661 |
| x2.xn | 0.474017 |
| x3.xp | 0.473882 |
| x3.xn | 0.474228 |
| x1.in | 0.633574 |
| x0.xqp.t | 4.519021 |
| x0.xqn.t | 4.524959 |

| beat | offset (dphi) | g rises a period | CMP rises a period | first g rise after sample | peak sample (mV) | lowest trip (mV) | toggles a window | row |
|---|---|---|---|---|---|---|---|---|
| 8.33 MHz | 0.00 | 1 | 1 | 23 | 187.4 | 120.2 | 14 to 15 | met |
| 10 MHz | 0.00 | 1 | 1 | 19 | 187.6 | 112.4 | 16 to 17 | met |
| 12.5 MHz | 0.00 | 1 | 1 | 15 | 186.2 | 101.2 | 21 to 22 | met |
| 20 MHz | 0.00 | 1 | 1 | 0 | 182.9 | 142.3 | 33 to 34 | met |
| 8.33 MHz | 0.50 | 1 | 1 | 22 | 189.9 | 88.9 | 14 to 15 | met |
| 10 MHz | 0.50 | 1 | 1 | 19 | 189.0 | 131.7 | 16 to 17 | met |
| 12.5 MHz | 0.50 | 1 | 1 | 15 | 187.1 | 126.8 | 21 to 22 | met |
| 20 MHz | 0.50 | 1 | 1 | 9 | 173.8 | 113.8 | 33 to 34 | met |
| 8.33 MHz | 1.00 | 1 | 2 | 22 | 189.2 | 107.1 | 14 to 15 | met |
| 10 MHz | 1.00 | 1 | 1 | 18 | 189.4 | 99.3 | 16 to 17 | met |
| 12.5 MHz | 1.00 | 1 | 1 | 14 | 186.1 | 87.2 | 21 to 22 | met |
| 20 MHz | 1.00 | 1 | 1 | 9 | 185.9 | 148.2 | 33 to 34 | met |
| 8.33 MHz | 1.50 | 1 | 1 | 21 | 189.0 | 102.3 | 14 to 15 | met |
| 10 MHz | 1.50 | 1 | 1 | 17 | 187.7 | 89.8 | 16 to 17 | met |
| 12.5 MHz | 1.50 | 1 | 1 | 14 | 187.9 | 114.3 | 21 to 22 | met |
| 20 MHz | 1.50 | 1 | 1 | 8 | 182.0 | 100.7 | 33 to 34 | met |

| beat | worst offset (dphi) | its first rise after sample |
|---|---|---|
| 8.33 MHz | 0.50 | 22 |
| 10 MHz | 0.00 | 19 |
| 12.5 MHz | 1.00 | 14 |
| 20 MHz | 0.50 | 9 |

## ss

Run on commit 2f9d85cf68256ba315e9c4342ede40442ccc3579, schematic netlists.

| netlist | sha256 |
|---|---|
| vcobuf | faa3607958c0356b36b7c79a953293a5cfaee4ea1b44c8cd49cb10d8d93d8b5b |
| refbuf | b3c7c96172d0b522d7a2392aca918c8b3b938ef1a4541ebb9fbe799df9624255 |
| sspd | f6a5307043b3b04d100ac20afe865e619280d92fa224d76d851fccfea33a049d |
| lockdet | a8da512d2bf2107f4fd17e3f15ccad246e8ee496aab63f262c4dc56d9db8666a |
| deck | f621938eae80129206cd23ebbe5435b3036b245ec26727774d9cea5c75ec0742 |

In lock (the lock deck): A_s 0.1226 V/rad over a 0.20 rad step below lock, the replica's in-lock sample 10.2 mV, 0 chain clock toggles a window; a kicked sample carries -10.4 % into sspd's next and -4.4 % into the replica's next. The decks count, lock, refhigh, refstop, sweep0, sweep1, sweep2, sweep3 were not run again: their waveforms are those of earlier sweep runs of the same deck texts (bench/lockdet.py --reuse).

| lock deck figure | value |
|---|---|
| as_v_per_rad | 0.122557 |

| warm start | value |
|---|---|
| lock_phase_rad | -0.520308 |
| x2.cm | 0.483064 |
| x3.cm | 0.483281 |
| x2.xp | 0.456375 |
| x2.xn | 0.456538 |
| x3.xp | 0.456622 |
| x3.xn | 0.456776 |
| x1.in | 0.605089 |
| x0.xqp.t | 3.861782 |
| x0.xqn.t | 3.862194 |

| beat | offset (dphi) | g rises a period | CMP rises a period | first g rise after sample | peak sample (mV) | lowest trip (mV) | toggles a window | row |
|---|---|---|---|---|---|---|---|---|
| 8.33 MHz | 0.00 | 1 | 1 | 1 | 123.8 | 96.6 | 14 to 15 | met |
| 10 MHz | 0.00 | 1 | 1 | 1 | 126.2 | 97.8 | 16 to 17 | met |
| 12.5 MHz | 0.00 | 1 | 2 | 1 | 123.6 | -16.3 | 21 to 22 | met |
| 20 MHz | 0.00 | 1 | 1 | 1 | 120.3 | 116.5 | 33 to 34 | met |
| 8.33 MHz | 0.50 | 1 | 1 | 0 | 123.5 | 75.5 | 14 to 15 | met |
| 10 MHz | 0.50 | 1 | 1 | 1 | 125.8 | 109.8 | 16 to 17 | met |
| 12.5 MHz | 0.50 | 1 | 1 | 0 | 125.3 | 76.5 | 21 to 22 | met |
| 20 MHz | 0.50 | 1 | 1 | 0 | 123.8 | 87.3 | 33 to 34 | met |
| 8.33 MHz | 1.00 | 1 | 0 | 23 | 122.8 | none | 14 to 15 | met |
| 10 MHz | 1.00 | 1 | 1 | 0 | 125.2 | 88.0 | 16 to 17 | met |
| 12.5 MHz | 1.00 | 1 | 1 | 0 | 127.0 | 95.2 | 21 to 22 | met |
| 20 MHz | 1.00 | 1 | 1 | 0 | 119.0 | 112.0 | 33 to 34 | met |
| 8.33 MHz | 1.50 | 1 | 1 | 23 | 122.1 | 79.5 | 14 to 15 | met |
| 10 MHz | 1.50 | 2 | 1 | 19 | 127.6 | 82.3 | 32 to 34 | met |
| 12.5 MHz | 1.50 | 1 | 1 | 15 | 127.9 | 86.2 | 21 to 22 | met |
| 20 MHz | 1.50 | 1 | 1 | 9 | 124.3 | 98.1 | 33 to 34 | met |

| beat | worst offset (dphi) | its first rise after sample |
|---|---|---|
| 8.33 MHz | 0.00 | 1 |
| 10 MHz | 1.00 | 0 |
| 12.5 MHz | 0.00 | 1 |
| 20 MHz | 1.00 | 0 |

## ff

Run on commit 2f9d85cf68256ba315e9c4342ede40442ccc3579, schematic netlists.

| netlist | sha256 |
|---|---|
| vcobuf | faa3607958c0356b36b7c79a953293a5cfaee4ea1b44c8cd49cb10d8d93d8b5b |
| refbuf | b3c7c96172d0b522d7a2392aca918c8b3b938ef1a4541ebb9fbe799df9624255 |
| sspd | f6a5307043b3b04d100ac20afe865e619280d92fa224d76d851fccfea33a049d |
| lockdet | a8da512d2bf2107f4fd17e3f15ccad246e8ee496aab63f262c4dc56d9db8666a |
| deck | 7c2dc1219c4bb9b506f09f822901241436263184f6ceadea77679e6e386daead |

In lock (the lock deck): A_s 0.2461 V/rad over a 0.20 rad step below lock, the replica's in-lock sample 14.6 mV, 0 chain clock toggles a window; a kicked sample carries -10.2 % into sspd's next and 3.0 % into the replica's next. The decks count, lock, refhigh, refstop, sweep0, sweep1, sweep2, sweep3 were not run again: their waveforms are those of earlier sweep runs of the same deck texts (bench/lockdet.py --reuse).

| lock deck figure | value |
|---|---|
| as_v_per_rad | 0.246131 |

| warm start | value |
|---|---|
| lock_phase_rad | 3.051535 |
| x2.cm | 0.527782 |
| x3.cm | 0.527966 |
| x2.xp | 0.491936 |
| x2.xn | 0.492496 |
| x3.xp | 0.492150 |
| x3.xn | 0.492707 |
| x1.in | 0.668062 |
| x0.xqp.t | 5.199675 |
| x0.xqn.t | 5.198558 |

| beat | offset (dphi) | g rises a period | CMP rises a period | first g rise after sample | peak sample (mV) | lowest trip (mV) | toggles a window | row |
|---|---|---|---|---|---|---|---|---|
| 8.33 MHz | 0.00 | 1 | 1 | 14 | 232.1 | 120.8 | 14 to 15 | met |
| 10 MHz | 0.00 | 1 | 1 | 11 | 229.0 | 88.0 | 16 to 17 | met |
| 12.5 MHz | 0.00 | 1 | 1 | 9 | 224.8 | 102.2 | 21 to 22 | met |
| 20 MHz | 0.00 | 1 | 1 | 6 | 211.8 | 132.5 | 33 to 34 | met |
| 8.33 MHz | 0.50 | 1 | 1 | 13 | 231.9 | 106.0 | 14 to 15 | met |
| 10 MHz | 0.50 | 1 | 1 | 11 | 225.9 | 118.6 | 16 to 17 | met |
| 12.5 MHz | 0.50 | 1 | 1 | 9 | 223.8 | 137.7 | 21 to 22 | met |
| 20 MHz | 0.50 | 1 | 1 | 5 | 218.4 | 91.3 | 33 to 34 | met |
| 8.33 MHz | 1.00 | 1 | 1 | 13 | 231.8 | 131.9 | 14 to 15 | met |
| 10 MHz | 1.00 | 1 | 1 | 11 | 229.0 | 148.2 | 16 to 17 | met |
| 12.5 MHz | 1.00 | 1 | 1 | 8 | 224.6 | 89.5 | 21 to 22 | met |
| 20 MHz | 1.00 | 1 | 1 | 5 | 206.7 | 142.5 | 33 to 34 | met |
| 8.33 MHz | 1.50 | 1 | 1 | 12 | 229.3 | 94.7 | 14 to 15 | met |
| 10 MHz | 1.50 | 1 | 1 | 10 | 228.7 | 107.6 | 16 to 17 | met |
| 12.5 MHz | 1.50 | 1 | 1 | 8 | 220.3 | 127.2 | 21 to 22 | met |
| 20 MHz | 1.50 | 1 | 1 | 5 | 217.6 | 186.4 | 33 to 34 | met |

| beat | worst offset (dphi) | its first rise after sample |
|---|---|---|
| 8.33 MHz | 0.00 | 14 |
| 10 MHz | 0.50 | 11 |
| 12.5 MHz | 1.50 | 8 |
| 20 MHz | 1.00 | 5 |
