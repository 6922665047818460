# vimon HI flag never set

## Seen
First pump bench at typ: the DC sweep of VI to 2.2 V found no rising edge on HI (`meas hi_up` out of interval).

## Cause
The HI comparator's NMOS pair sits at 1.8 V of common mode, so its output cannot fall below the tail node, about
0.93 V. The thick-oxide inverter on VDD that follows needs its input under about 0.6 V, so it never switched.

## Fix
A PMOS common-source stage on VREG (twice the load's size, against a 5 uA sink, so it trips at balance) now
restores the full swing before the inverter; the pair's inputs were swapped to keep HI high above the threshold.

## Shown by
pump bench at typ, ss and ff: `vimon_hi_err_mv` = -0.5, -0.5 and -0.5 mV.
