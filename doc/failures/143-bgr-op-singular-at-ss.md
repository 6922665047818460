# The ldo bench failed at ss on a singular matrix

## Seen
The ldo bench at ss, with the first cut of bgr's CML bias generator, stopped in its loop20 deck: the operating
point needed dynamic gmin stepping, as it did before, but on the way ngspice warned of a singular matrix (at Q2's
emitter and R1's thermal node), and the bench fails on that text. Stepping completed, and typ and ff were clean.

## Cause
While the bandgap core is off, the new amplifier has no tail current and its output GO is left with no DC path
at all (the enable pull-down is off with EN high). gmin stepping passes through that state. Other small changes
to the generator also removed the warning on this one deck, so the floating node is the likely cause rather than a
proven one.

## Fix
The core's start-up signal S, high until VBG is up, now holds GO low through a small NMOS (XMSG). GO has a defined
level in the off state, and the generator starts only once VBG is there: with VR at 0 the pair then drives GO high.

## Shown by
The ldo bench at typ, ss and ff: no singular matrix in any deck's log, and VBG, VREG, the saturation margin, PSRR,
phase margin and quiescent current as before the change. A VDDH ramp of bgr alone (0 to the corner's VDDH in 1 us)
brings IB1 to its final value with no overshoot at every corner.
