# The ldo bench failed on singular-matrix warnings

## Seen
The ldo bench with the first cut of bgr's CML bias generator stopped at ss in its loop20 deck: the operating point
needed dynamic gmin stepping, as it did before, but on the way ngspice warned of a singular matrix (at Q2's emitter
and R1's thermal node), and the bench fails on that text. Stepping completed, and typ and ff were clean. Later cuts
moved the warning to other decks and corners (loop20 at typ, the dc deck at ff, at an inner node of one R_ref unit),
and so did merely moving two device lines within bgr.

## Cause
The ldo decks had no rshunt, so the kit resistors' thermal and head nodes and the MOS-only nodes of bgr give the
first iterations almost no conductance, and whether a gmin step finds a pivot depends on the matrix order. The new
amplifier adds such nodes; its output GO also had no DC path at all while the core was off.

## Fix
- The ldo bench's decks set `rshunt=1e12`, as the vco and loop decks do (failure note 13).
- The core's start-up signal S, high until VBG is up, holds GO low through a small NMOS (XMSG), so GO is defined in
  the off state and the generator starts once VBG is there.

## Shown by
The ldo bench at typ, ss and ff, with bgr's lines in two orders: no singular matrix in any deck's log, and VBG,
VREG, the saturation margin, PSRR, phase margin and quiescent current as before the change. A VDDH ramp of bgr
alone (0 to the corner's VDDH in 1 us) brings IB1 to its final value with no overshoot at every corner.
