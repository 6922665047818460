# 117: at ss the closed loop is 2.79 MHz wide with band 3 at the top of vimon's window

**Seen.** The model bench at ss, with the linear loop closed on band 3 at its preset VI and at both ends of vimon's
worst-case window (band 3 is the only band that holds 6.4 GHz between them at ss):

| point | K_I (MHz/V) | f_c (MHz) | f_z (MHz) | bw (MHz) | pm (deg) |
|---|---|---|---|---|---|
| preset VI, 1.144 V | 149.2 | 2.50 | 0.561 | 3.23 | 72.8 |
| VI 0.63 to 0.73 V | 119.4 | 2.47 | 0.449 | 3.11 | 75.2 |
| VI 1.77 to 1.87 V | 39.8 | 2.43 | 0.150 | 2.79 | 82.0 |

The bandwidth row needs 3 MHz, so bw_mhz at ss misses it. The earlier fit inputs give 2.64 MHz at the same point.

**Cause.** Above 1.7 V of VI all three integral varactor segments have passed their C-V steps (the highest is
centred at 1.55 V), so band 3's slope over the window's last 0.1 V is 39.8 MHz/V at ss. The zero f_z falls to
0.15 MHz, and the −3 dB point comes down towards the proportional path's own crossover, which at ss is only 2.4 to
2.5 MHz: A_s G_P R_P K_P is lowest at ss (A_s 0.122 V/rad against 0.176 at typ and 0.207 at ff). The loop sits
there when the tank has drifted some 100 MHz down after lock (band 3 reaches 6.500 GHz at 1.87 V at ss), and
CENTRE moves it only once VI leaves the window.

**Fix.** In lpf, R_P and C_I + C2 are scaled by 1.15 together (R_PS 18.8 to 26.2 um, R_P 6.46 to 7.43 kohm; the ten
C_I plates 81.65 to 75.8 um a side), so that both paths of the loop gain rise by 15 % and the zero stays where it
was. A trim step would have raised the gain by 25 % and put ff near 8 MHz. The model bench (schematic, pump and
filter of this commit) then reads, as the worst of every band at both ends of vimon's window:

| corner | worst point | bw (MHz) | pm (deg) | at the preset VI: bw (MHz), fz (MHz) |
|---|---|---|---|---|
| typ | band 3 at the preset VI | 5.61 | 73.2 | 5.61, 0.693 |
| ss | band 3, VI 1.77 to 1.87 V | 3.22 | 73.4 | 3.67, 0.555 |
| ff | band 3 at the preset VI | 7.11 | 70.9 | 7.11, 0.973 |

The helper loop's zero with C_I moves from 120 to 140 kHz.

**Shown by.** The model bench at ss, which prints every operating point on stderr and takes the worst as bw_mhz.
