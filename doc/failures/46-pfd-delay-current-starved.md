# pfd reset delay: resistor in the NAND's pull-down

## Seen
First cut of the RC reset delay of note 41, hand-run pfd deck at typ (the pump bench's pfd drive, V 200 ps late):
R_D (rhigh, 10 kohm) sat between the NAND's NMOS stack and ground, with C_D on the NAND's output. The DN pulse was
536 ps at typ and 650 ps at ss. The NAND's output fell at a constant 2.5 mV/ps while the stack's source stayed at
0.36 V.

## Cause
With R_D in the source, the stack works as a source follower: the discharge current is fixed by the stack's gate
drive across R_D (36 uA here), not by R_D C_D. The delay then follows the NMOS threshold, the spread that the RC was
meant to avoid.

## Fix
R_D moved in series with the NAND's output, and C_D to its far end, so the RST NAND's input is a plain RC from a
low-resistance driver (R_D three times the NAND's pull-down).

## Shown by
Hand-run deck with the series R_D: the pulse fell to 226 ps at typ, and with the final sizes of note 41 the pump bench
gives 132.192 ps at typ.
