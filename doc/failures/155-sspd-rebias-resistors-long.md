# 155: sspd's re-bias resistors were 2.2 times their values

**Seen.** The re-bias resistors of sspd and of lockdet's replica (rhigh, w = 0.5 um) were drawn 15, 52 and 37 um
long for the 20, 70 and 50 kohm their comments give. A DC deck of the kit's rhigh at typ reads 48.9, 168.7 and
120.1 kohm for those lengths (48.5, 167.5, 119.3 kohm at ss and 42.8, 147.3, 104.9 kohm at ff). With about 230 fF
on xp, R1 restored a bank's dumped charge with a time constant near 11 ns against the 5 ns that each bank tracks,
so every sample carried part of the one before. The lockdet bench's lock deck (one bank A sample kicked by 0.3 rad)
showed it at every corner:

| corner | A_s (V/rad) | carried into the other bank's next | into its own bank's next |
|---|---|---|---|
| typ | 0.1876 | -10.6 % | +3.7 % |
| ss | 0.1226 | -10.4 % | +2.6 % |
| ff | 0.2461 | -10.2 % | +4.4 % |

**Cause.** The lengths were not worked out from the kit model. rhigh's 1360 ohm a square holds over the effective
width, 0.42 um at w = 0.5 um, and each head adds 160 ohm, so a 20 kohm resistor is 6.08 um long.

**Fix.** R1 and R2 are 6.08 um (20.0 kohm at typ), R3 21.52 um (70.0 kohm) and R4 15.34 um (50.0 kohm), in sspd
and in lockdet's replica alike. The divider keeps its ratio, so cm stays at 0.5 V, and it now draws 10 uA from VDD
in each block, some 6 uA more than before. The comparator's own rhigh (R5, R6) were left as they are, because V_OS
follows their ratio and is met at every corner.

**Shown by.** The same lock deck on the new netlists (bench/lockdet.py's lock deck run by hand, schematic):

| corner | A_s (V/rad) | carried into the other bank's next | into its own bank's next | cm of sspd | held common mode |
|---|---|---|---|---|---|
| typ | 0.1919 | -6.0 % | +4.0 % | 0.501 V (0.506 before) | 0.545-0.564 V (0.553-0.574 before) |
| ss | 0.1252 | -6.0 % | +3.7 % | 0.476 V (0.483 before) | 0.509-0.527 V (0.520-0.541 before) |
| ff | 0.2504 | -5.2 % | +3.8 % | 0.526 V (0.528 before) | 0.576-0.596 V (0.580-0.602 before) |

The share carried into the other bank's next sample fell by about 40 %. The share carried into a bank's own next
sample did not fall, so that share is not set by R1's restore alone. The held common mode stays inside gmpump's
0.5 to 0.7 V input window (failure note 32) and near the 0.56 V at which lockdet's comparator was sized (failure
note 33).
