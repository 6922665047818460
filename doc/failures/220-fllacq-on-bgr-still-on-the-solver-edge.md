# 220: fllacq's acquisition deck on bgr still stopped under small equivalent changes

## Seen
With fllpump's IB fed from bgr's IB5 (failure note 219), the fllacq bench at typ on 48d80b7 ran its sweep and its
CI side to the end and met both rows: from below 3.085 us and 0.0092 MHz in 388054 Newton iterations, from above
2.806 us. We then ran the CI side's deck by hand (ngspice 45, the kit's models through signoff's start-up file, one
thread, 100 ps step limit, trtol 20, xmu 0.45) with the small changes that `make robust` applies, and with a few
settings to find where the runs stop.

| deck from below, 6 us | result |
|---|---|
| as the bench runs it | ran: settled 3.090 us, 388054 iterations |
| reltol 5 % tighter | ran: 3.100 us |
| the first source edge 1 fs later | ran |
| step limit 95 ps | stopped at 1.437 us, "timestep too small, trouble with xbgr.xq1" (bgr's unit HBT on node A) |
| 95 ps, itl4 = 40 | stopped at the same point, after the same iterations |
| 95 ps, Gear | stopped at 1.022 us, node xbgr.xq2.s1 (the substrate node of bgr's eight-emitter HBT) |
| 95 ps, Gear, rshunt = 1e12 ohm | stopped at 1.686 us, node xbgr.a |
| 95 ps, rshunt = 1e12 ohm | ran to 2 us, where the run was cut |
| 95 ps, and 95 ps with Gear, bgr's three HBTs without self-heating (`selft=0`, a diagnosis only) | both ran to 2 us, where the runs were cut |
| 95 ps, xmu 0.40 | ran: 3.140 us |
| 100 ps, xmu 0.40 | stopped at 0.567 us, node r1 (the CKR buffer's input behind 50 ohm) |

From above, the bench's deck ran with its step limit 95 ps; from below it ran with its edge 1 fs later.

## Cause
The feed from bgr took the stiffness off ib, but it brought bgr's core into the deck, and its HBTs, with their
substrate networks (a few ps) and self-heating nodes, join the nodes on which trapezoidal steps of 100 ps leave an
error that hardly decays: vreg, the CKR buffer's input and the edges of the pfd (failure notes 45, 105 and 130).
Which node stops a run then depends on where the steps land, as before: bgr's core under a 95 ps limit, r1 with a
little more damping. Gear stopped too, and both stops at 95 ps went away with bgr's self-heating switched off, so
the HBTs' thermal and substrate nodes take part; that is a diagnosis and not a change to the block, whose model the
top uses as it is.

## Fix
The acquisition deck's step limit is 50 ps (trapezoidal, xmu 0.45, trtol 20 as before). Each run below is the
deck of 48d80b7 with only the step limit changed, and then the named change.

| deck, 6 us, 50 ps | settled (us) | mean error (MHz) | Newton iterations |
|---|---|---|---|
| from below | 3.280 | 0.0028 | 506072 |
| from below, step limit 47.5 ps | 3.259 | 0.0101 | 523789 |
| from below, reltol 5 % tighter | 3.285 | 0.0028 | 519546 |
| from below, the first edge 1 fs later | 3.280 | 0.0028 | 506072 |
| from above | 2.866 | 0.0005 | 503187 |

So the 50 ps deck settles within 0.021 us of itself under the changes, where the 100 ps deck stood 0.19 us
earlier from below and 0.07 us earlier from above: the shorter step is also the more accurate one. It costs some
30 % more iterations, about 390 s of ngspice's elapsed analysis time a run against 290 s on a machine shared with
other work, so the bench stays over its CPU budget (pending ci-cpu-time). The sweep's reference deck is now the 100 ps one with trtol 20.

## Shown by
The hand runs above, and `make fllacq-sweep CORNER=typ` on 69603d9 (`doc/fllacq-sweep.md`, with the band decks on
bgr too): the 50 ps deck settled at 2.871 us from above and 3.275 us from below (mean errors 0.0005 and 0.0028 MHz,
503194 and 506037 iterations, 435 and 420 CPU s beside other work), and the 100 ps deck with trtol 20 at 2.801 and
3.089 us, so the shorter step moved settling by +0.070 and +0.186 us and f(VI(t)) by at most 1.26 MHz during the
acquisition and 0.041 MHz over the last microsecond. CI's side is from below. The whole sweep took 1544 CPU s
(787 s wall, two workers).
