# The oscillator pair saturated on every cycle

## Seen
The loop bench's preset deck (the vco bench's band deck on bgr and ldo, as the top feeds the tank) on the vco of
86daf0b, with both pair devices' Vbc written from their terminals, read at the 6.4 GHz point of the vco bench's lock
band and at the top of band 0, where the swing is largest:

| corner | lock point: swing, Vbc | band 0 at VI 1.87 V: swing, Vbc | tail from bgr |
|---|---|---|---|
| typ | 1.086 V pp, +0.543 V | 1.228 V pp, +0.614 V | 3.17 mA |
| ss | 1.248 V pp, +0.624 V | 1.462 V pp, +0.731 V | 3.79 mA |
| ff | 0.961 V pp, +0.480 V | 1.029 V pp, +0.514 V | 2.76 mA |

Every device was well into saturation at each peak, at every corner, and most at ss.

## Cause
Each base was tied to the opposite collector, and both sit at VREG in DC, so Vbc peaks at half the differential
swing. bgr's IB0 is PTAT (62 uA at ss), so the tail and with it the swing are largest at 125 C. Holding the swing
down cannot help, since Vbc of 0.3 V would cap the swing at 0.6 V pp.

## Fix
The bases are AC-coupled to the opposite collectors through 0.3 pF of cap_cmim and biased through 10 kohm of rppd
from a divider at 0.84 VREG (100 uA), some 0.45 V under the collectors. The tail mirror is unchanged. The fixed MOS
capacitance of the tank went from 215 to 214 units a side, so that band 3 again holds 6.4 GHz at VI 1.25 V at typ
(1.250 V, from 1.324 V before).

## Shown by
The vco bench's pair decks at typ, ss and ff (schematic), which run the same preset deck. pair_vbc_max_v is the worse
of the lock point and the band end of largest swing, and the project's row vco_vbc holds it to 0.3 V:

| corner | lock point: swing, Vbc | largest swing: swing, Vbc |
|---|---|---|
| typ | 1.050 V pp, +0.074 V | 1.189 V pp, +0.141 V |
| ss | 1.211 V pp, +0.039 V | 1.471 V pp, +0.164 V |
| ff | 0.926 V pp, +0.041 V | 0.992 V pp, +0.073 V |
