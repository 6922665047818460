# 242: the gmpump deck met a singular matrix at ss

## Seen
The model bench at ss on fe84060 with an earlier gmpump candidate (R_D of rhigh at 16.2 um, 15 uA tails, not
committed) stopped in its gmpump deck: "ngspice failed in .../fit_gmpump (exit 0, singular matrix)". The log shows
"Warning: singular matrix: check nodes q.xbgr.xq2.qnpn13g2#baseBI and xbgr.xr1.dt" inside bgr's dynamic gmin
stepping, which then completed, and every result was printed.

## Cause
The same as in the ldo bench (failure note 143). The gmpump deck had no rshunt, so bgr's HBT base and its resistors'
thermal nodes carry almost no conductance in the first iterations, and whether a gmin step finds a pivot hangs on
the matrix. A new resistor model in gmpump was enough to change it. The other decks with bgr in them (the top's, the
zero and the settling decks) already set rshunt.

## Fix
The gmpump deck of the pump and model benches sets `.options rshunt=1e12`.

## Shown by
The failing deck run by hand with and without the line (ngspice 45, signoff's start-up file, one thread): the
warning is gone, and G_P at trim 01 moved from 63.291263 to 63.291261 uA/V and the off-state current on IP from
137.27 to 136.77 pA. The shunt on IP and II, held at up to 2.0 V, adds 2 pA to each off-state current. The pump
bench with this line and failure note 240's gmpump reads the gmpump leakage as 0.0020 / 0.1368 / 0.0020 nA at typ /
ss / ff (on 9f194c1), where on 9e7eb0c it read 0.000028 / 0.1373 / 0.00021 nA, against 1 nA. The model bench's
gmpump deck ran at every corner with no singular matrix.
