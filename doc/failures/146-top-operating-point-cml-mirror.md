# The whole top found no operating point at typ

## Seen
The loop bench at typ with bgr's VBG/R mirror feeding div2q and both spinebufs: the ten-cycle run's operating-point
deck failed at every VI it retried (1.3179 to 1.3219 V). Dynamic gmin, true gmin and source stepping all failed and
the transient operating point stopped on its time step, with NaN on every node and the trouble named at bgr's Q1.
The settling run's deck (stand-ins for vco, div2q and div2h) converged. Run by hand, the ten-cycle deck converged
on the ss and ff models, on the blocks of 86daf0b at all five VIs, and at 1.3179 V with IB1 alone or IB2 and IB3
moved back onto the PTAT mirror.

## Cause
While the follower is off in an iteration, the mirror diode PC carries no current and has almost no conductance,
so a Newton step can move it by volts, which five outputs on PC can turn into amperes in the CML tails; the log's
NaN from the temperature limiting fits that. The PTAT mirror does not run dry in that way, because the core's own
loop holds PB. Some 10 uA kept in PC made the deck converge at every VI tried and 2 uA only at some, which
supports this cause.

## Fix
A branch of its own in bgr (XMKP, XMKE, XRKB, XMKD), on whenever EN is high whether or not the core has started,
keeps some 10 uA in the diode through XMKS, and its PMOS copy XMKI feeds as much into VR, which takes the same current
off the follower. The diode still carries VBG/R_ref. A first fix took both copies from the core's own PTAT bias
(12.5 uA), which leaves the diode dry again while the core is off in an iteration, and its two copies differed by
0.7 uA. A 200 kohm resistor from PC to VSS had also worked, with a 10 % error that moves with VDDH.

## Shown by
The ten-cycle operating-point deck at typ converged at all five VIs, and at three of them again with the two
devices moved within bgr. The tap bench gives a spine swing of 301.4 / 298.7 / 303.5 mV at typ / ss
/ ff and the divchain bench counts exactly at every corner.
With the branch of its own, the tap bench at ss gives a spine swing of 298.0 mV and the ldo bench at ss meets
every row but the two PSRR rows (28.6 and 16.6 dB), as before.
