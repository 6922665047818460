# 240: bw_margin_hi was missed at ff, and gmpump's R_D of rhigh narrows the loop gain's spread

## Seen
The model bench at typ, ss and ff on eddcdd9 (`signoff sim ... model`, schematic, read from its logs), after the
band decks' vco tail came from bgr's PTAT IB0 (failure note 219) and the zero decks found gmpump's bias (failure
notes 221 and 222):

| corner | A_s | G_P R_P | K_P, K_I (MHz/V) | A_s G_P R_P K_P | bandwidth over the points | least phase margin | gain-scale window |
|---|---|---|---|---|---|---|---|
| typ | 0.1969 V/rad | 0.5166 | 39.14, 163.47 | 3.980 MHz/rad | 5.073 to 5.644 MHz | 70.85 deg | 0.676 to 1.246 |
| ss | 0.1411 V/rad | 0.4920 | 36.92, 140.63 | 2.564 MHz/rad | 3.109 to 3.511 MHz | 71.99 deg | 1.057 to 1.600 |
| ff | 0.2342 V/rad | 0.5151 | 43.41, 189.31 | 5.237 MHz/rad | 7.071 to 7.732 MHz | 69.16 deg | 0.500 to 0.937 |

bw_margin_hi (7.2 MHz) was missed at ff by 7.4 %, where it had been met at 7.13 MHz, and bw_margin_lo (3.3 MHz)
stayed missed at ss. A common factor on both pump gains would have to be at least 1.057 for ss and at most 0.937 for
ff.

## Cause
The loop gain at ff is 2.04 times that at ss. A_s gives 1.66 of it, K_P 1.18 and G_P R_P 1.047. With R_D and lpf's
R_P both of rppd, G_P R_P is close to a ratio of two rppd values and stays flat, so nothing in the pump works
against the sampler's spread. Meeting both rows needs the ss over ff ratio of the loop gain to rise by some 14 %
(7.732 / 7.2 times 3.3 / 3.109).

The kit's resistors differ in that spread. In an operating point of one resistor on the model bench's headers, rppd
of w=0.5 um, l=45.5 um reads 23.2 / 26.1 / 20.7 kohm at typ / ss / ff (ss over ff 1.26), and rhigh of w=1 um, l=14
um 20.9 / 20.7 / 18.2 kohm (1.13), since rhigh's TC of -2300 ppm/K takes back most of its wcs sheet at 125 C. rsil's
TC is +3100 ppm/K on a sheet that also rises at wcs, so it spreads the wrong way (read from the kit's cornerRES.lib
and resistors_mod.lib, not run).

## Levers priced
We ran the model bench's gmpump DC deck and pump settling deck by hand at typ, ss and ff on the headers, cells,
VREG, held levels and plant of the eddcdd9 run, with only gmpump changed, and took linear_loop's figures from the
fitted symbols. The window is the common factor on G_P and G_I that keeps 3.3 to 7.2 MHz and 55 deg at every point
of all three corners. The tail current is each half's at typ with IB at 50 uA, and the pair's L is 0.13 um.

| R_D | tail | pair W | switch W | G_P at trim 01, typ / ss / ff | G_P R_P, ss over ff | common window |
|---|---|---|---|---|---|---|
| rppd 45.5 um (eddcdd9) | 20 uA | 2 um | 1 um | 69.93 / 59.45 / 78.09 uA/V | 0.955 | none (1.057 above 0.937) |
| rhigh 16.2 um | 20 uA | 2 um | 1 um | 68.20 / 63.03 / 77.24 uA/V | 1.024 | none (0.997 above 0.948) |
| rppd 38 um | 10 uA | 1.5 um | 4 um | 66.98 / 61.54 / 72.34 uA/V | 1.067 | none (1.009 above 0.995) |
| rhigh 16.2 um | 20 uA | 1.5 um | 4 um | 68.02 / 65.89 / 75.99 uA/V | 1.088 | 0.954 to 0.963 |
| rhigh 16.2 um | 15 uA | 1.5 um | 4 um | 64.75 / 63.27 / 71.77 uA/V | 1.106 | 0.989 to 1.013 |
| rhigh 16.2 um | 12.5 uA | 1.5 um | 4 um | 62.43 / 61.22 / 68.89 uA/V | 1.115 | 1.019 to 1.051 |
| rhigh 16.2 um | 10 uA | 1.5 um | 4 um | 59.37 / 58.37 / 65.18 uA/V | 1.124 | 1.064 to 1.104 |
| rhigh 16.2 um | 6.7 uA | 1.5 um | 4 um | 53.26 / 52.48 / 57.94 uA/V | 1.137 | 1.171 to 1.226 |
| rhigh 16.2 um | 10 uA | 1 um | 4 um | 55.84 / 54.93 / 61.01 uA/V | 1.130 | 1.131 to 1.179 |
| rhigh 16.2 um | 10 uA | 2 um | 4 um | 61.71 / 60.64 / 67.98 uA/V | 1.119 | 1.024 to 1.059 |
| rhigh 16.2 um | 10 uA | 3 um | 4 um | 64.77 / 63.57 / 71.66 uA/V | 1.113 | 0.977 to 1.004 |
| rhigh 16.2 um | 10 uA | 1.5 um | 2 um | 59.04 / 57.88 / 64.86 uA/V | 1.120 | 1.073 to 1.110 |
| rhigh 16.2 um | 10 uA | 1.5 um | 6 um | 59.48 / 58.54 / 65.29 uA/V | 1.125 | 1.059 to 1.102 |
| rhigh 14 um | 10 uA | 1.5 um | 4 um | 64.47 / 63.31 / 70.48 uA/V | 1.127 | 0.981 to 1.021 |

The hand runs read the eddcdd9 design exactly as its bench did (5.073 / 3.109 / 7.071 to 7.732 MHz). rhigh alone, or
a smaller tail and a wider switch alone, narrows the gap but leaves no window. Together they open one. A smaller
tail current puts the pair in moderate inversion, where its gm on bgr's PTAT current holds over the corners, and
with the wider switches it keeps the pair saturated at ss's held level (0.525 V). A narrower pair or a smaller tail
widens it a little more, at a cost in the pair's offset and the pump's linear range that was not run. bgr's VBG/R
outputs as the tail bias and an R_D partly of rhigh were not priced.

## Fix
gmpump's R_D is rhigh, w=1 um, l=14.2 um (some 21.2 kohm at typ), in both banks; 14.2 um puts the common
window's middle at a factor of 1 (below). Each half tail carries 10 uA (a fifth of
IB into the tail diode), the input pair is 1.5/0.13 um and the bank switches are 4 um. The HN and LP replicas and
the level shift keep their 10 uA (failure note 243), so the level shift's PMOS is now one tail's size. In a hand
operating point at the held level (R_D at 14 um, replicas at 5 uA) the pair's 2/gm is 16.9 / 17.3 / 16.5 kohm at typ
/ ss / ff, its drain-source voltage 0.39 / 0.38 / 0.41 V against a saturation voltage of 0.18 / 0.22 / 0.16 V, and
each switch drops 20 / 27 / 17 mV. Where the gain stays within 10 % of its small-signal value, the differential
input reaches 0.24 / 0.27 / 0.20 V, against 0.27 / 0.21 / 0.32 V on eddcdd9. tau_P rises to some 2.1 / 2.4 / 1.9 ns
from 1.58 / 1.82 / 1.38 ns, and the figures below include it.

## Shown by
The model bench (`signoff sim ... model`, schematic, one ngspice a bench, CPU read while other work shared the
machine) at typ, ss and ff on 1295f49:

| corner | A_s | G_P R_P | A_s G_P R_P K_P | tau_P, tau_I | bandwidth over the points | least phase margin | gain-scale window | CPU |
|---|---|---|---|---|---|---|---|---|
| typ | 0.1949 V/rad | 0.4877 | 3.721 MHz/rad | 2.12, 1.90 ns | 4.774 to 5.340 MHz | 70.05 deg | 0.716 to 1.308 | 447 s |
| ss | 0.1394 V/rad | 0.5374 | 2.767 MHz/rad | 2.45, 2.15 ns | 3.422 to 3.835 MHz | 71.63 deg | 0.968 to 1.600 | 443 s |
| ff | 0.2336 V/rad | 0.4759 | 4.826 MHz/rad | 1.86, 1.61 ns | 6.543 to 7.195 MHz | 68.38 deg | 0.532 to 1.000 | 429 s |

The loop gain at ff is now 1.74 times that at ss, where it was 2.04. bw_margin_hi is met at ff with 0.07 % to spare
and bw_margin_lo at ss with 3.7 %, so bw_margin_lo leaves the pending list. With the replicas at 5 uA (9f194c1) the
same benches read 7.072 MHz at ff and 3.356 MHz at ss. The replicas at 10 uA raised G_P by some 1.6 % at both
corners, so R_D near 14.1 um would put both rows about 2 % inside, which was not run. lock_time reads 21.58 / 22.59
/ 20.50 us as before, the lock-time sweep keeps 4 / 5 / 4 placements with a CENTRE step, and the scenarios show no
failed assertion.

The pump bench at typ, ss and ff on 1295f49 meets its ten rows: gmpump leakage 0.0020 / 0.137 / 0.0020 nA, turn-on
+0.15 / +0.12 / +0.45 deg and -6.2 / -4.2 / -11.5 kHz. G_P at its 0.6 V level is 66.4 / 65.8 / 72.3 uA/V, and the
input-referred offset 12.5 / 13.6 / 10.7 mV, where on 9e7eb0c it was 17.9 / 22.8 / 14.9 mV. CPU 78 / 66 / 71 s.

The loop bench at ff: failure note 243.

R_D was then lengthened from 13.8 to 14.2 um, since the window on 1295f49 (0.968 to 1.000) had its middle at 0.984
and G_P moves as some -0.57 times R_D's length (the 14 and 16.2 um rows above). The model bench at typ, ss and ff
on that change (schematic, CPU read while other work shared the machine):

| corner | A_s G_P R_P K_P | bandwidth over the points | least phase margin | gain-scale window | CPU |
|---|---|---|---|---|---|
| typ | 3.666 MHz/rad | 4.692 to 5.255 MHz | 70.03 deg | 0.727 to 1.328 | 442 s |
| ss | 2.726 MHz/rad | 3.366 to 3.778 MHz | 71.59 deg | 0.983 to 1.600 | 474 s |
| ff | 4.757 MHz/rad | 6.434 to 7.083 MHz | 68.39 deg | 0.539 to 1.014 | 495 s |

bw_margin_hi is met at ff with 1.6 % to spare and bw_margin_lo at ss with 2.0 %. tau_P is 2.12 / 2.45 / 1.86 ns.
lock_time reads 21.58 / 22.59 / 20.50 us, lock_centre_cases 4 / 5 / 4, and the scenarios show no failed assertion.
The pump bench on the same change meets its ten rows at every corner: gmpump leakage 0.0020 / 0.137 / 0.0020 nA,
turn-on +0.15 / +0.12 / +0.45 deg and -6.2 / -4.2 / -11.5 kHz, input-referred offset 12.7 / 13.8 / 10.8 mV (CPU 83 /
93 / 92 s).
