# Base bias resistors of 5 kohm cost the tank 5 % of its swing

## Seen
With the bases first biased through 5 kohm of rppd, the loop bench's preset deck on bgr and ldo read 0.822 V pp on
band 7 at VI 0.63 V at ff, where the vco of 86daf0b gave 0.864 V pp on the same deck, and 1.453 V pp against 1.462
V pp on band 0 at VI 1.87 V at ss. The smallest swing of any band came within 3 % of the 0.8 V pp that every CML
input downstream expects.

## Cause
Each resistor hangs on the tank through its coupling cap. With 0.9 of the collector's swing on the base it loads
each side like some 6 kohm, about 3 % of the loss of a tank whose coil alone is 161 ohm a side. The rest of the drop
comes with the coupling itself. We did not separate it further.

## Fix
The bias resistors are 10 kohm. The base current at ss (some 8 uA a device) then lowers the bases by 80 mV, which
only moves Vbc further from saturation, and the tail keeps 1.2 V of Vds.

## Shown by
The same deck with 10 kohm: 0.833 V pp on band 7 at ff and 1.468 V pp on band 0 at ss. The vco bench's pair decks
(bgr_tank_vpp_diff) read the lock point's swing 3 to 4 % under the vco of 86daf0b at every corner (failure note 147).
