# 234: the lockdet count deck's FLAG time followed a flop state that its operating point picked

**Seen.** In `make robust` on e94ef5c (the lockdet bench at typ, ss and ff, two bench runs side by side) the count
deck missed twice.

- At typ under reltol 5 % tighter it ran to its end with 16 toggles, but FLAG rose 0.114 ns later (0.782554 to
  0.782668 us after RST, 0.03 ns allowed). Every CMP rise of the run came some 0.11 ns later after the CKS fall
  before it, while CKS0 and CKS1 moved 5 ps.
- At ss under every timed source 1 fs later it stopped at its first time point: "Timestep too small; initial
  timepoint: trouble with node esense16#branch", the step sensor on FLAG.

**Cause of the late FLAG.** We ran that typ deck's own text by hand to 30 ns with lockdet's decision flops saved
(carrier 0.155282 V a side, schematic netlists of e94ef5c, one thread). The operating point of the plain deck
started both flops low (x3.ma, mb, fa and fb at 0 V), and that of the reltol deck started both high. Both are
valid states. CMP is the XOR of the two flops, so a pair and its complement give the same CMP, every decision
moves one flop, and no clock ever brings the pair back to one of the two. A `.nodeset` of either state put
both decks in it.

The 20 MHz beat's twenty samples a period put every counted CMP rise on flop B, as CKS0 falls, and the XOR
(ox) answers one edge of fb at once and the other only through fb's complement inverter. At 101.48 ns, on the
whole deck at typ:

| start | CKS0 falls | sb | fb | ox rises | CMP rises |
|---|---|---|---|---|---|
| both flops low | 101.484 | rises 101.527 | falls 101.605 | 101.686 | 101.790 |
| both flops high | 101.484 | falls 101.557 | rises 101.643 | 101.806 | 101.910 |

From the high state ox must wait for fbn to fall, because its pull-down through fan and fbn holds until then, so
every rise of CMP and g is 0.12 ns later for the whole run. This is not a fault of the flops. In either state
every CMP rise came 0.28 to 0.43 ns after the CKS fall that clocked its flop at typ, and 0.41 to 0.62 ns at
ss, well within the sample period that lockdet's decision delay allows, and the chain counted the same 16
toggles. In 30 ns runs of the robust run's plain decks, the operating point started both flops high at ss and
at ff, and the CMP delays of every robust run there stayed within 12 ps of their baseline's.

**Cause of the abort.** Each sensor was an ideal unity source straight onto 1 pF, whose current has no bound as
the step shrinks. The 1 fs delays put a breakpoint of every timed source 1 fs after the start, so the first steps
are that short, and on them the solver could not settle the FLAG sensor's branch current. The same ss deck run
by hand to 30 ns stopped in the same way.

**Fix.** The count deck (bench/lockdet.py, count_job):

- starts both decision flops high by a `.nodeset` of VDD on their outputs fa and fb, the state that the
  operating point found at ss and ff, released once it is found;
- drives each sensor's 1 pF through 10 ohm, a time constant of 10 ps against the 100 ps step, so the step
  control still sees every edge of the chain.

With 10 ohm (or 1 ohm) the ss deck ran past its first time point. Run by hand on the robust run's deck texts with
both changes, the start then set on every node of both flops (VDD on ma, mak, fa, mb, mbk and fb, 0 V on man, sa,
fan, mbn, sb and fbn; schematic, one thread, four runs side by side, load average 3 to 4 on 8 cores, so CPU runs
high):

| corner, change | start | FLAG after RST | CPU s |
|---|---|---|---|
| typ, none | high | 0.782673 us | 110.9 |
| typ, reltol 5 % tighter | high | 0.782669 us | 120.4 |
| typ, none | low | 0.782556 us | 113.5 |
| ss, every source 1 fs later | high | 0.783345 us (0.783353 in the robust run's ss baseline) | 115.2 |
| ff, every source 1 fs later | high | 0.782229 us (0.782226 in the robust run's ff baseline) | 108.3 |

At typ the two starts are 0.117 ns apart, and with the start fixed reltol 5 % tighter moved FLAG by 0.004 ns.
The series resistor moved the typ FLAG time of the low start by 0.002 ns.

That first form ended the operating point in NaN in vcobuf's self-heating at ff with reltol 5 % tighter
("Transient op failed, timestep too small", then "trouble with x0.xqn"), with `.ic` in place of `.nodeset` too,
while the same deck with the sensors' resistors alone found its operating point. We ran the operating point and
1 ns of each of the twelve count decks of the robust run (three corners, four changes each) by hand with the
resistors and three starts. With no flop start and with fa and fb alone all twelve found it, and with every flop
node eleven. With fa and fb alone every deck started both flops high, masters included. With no start the
plain typ deck started them high as well and the reltol deck started fa high and fb low, so with the resistors
in, the operating point still picks the state.

**Shown by.** The sweep on 513e8c8 at typ, ss and ff (`make lockdet-sweep`'s command with `--reuse` of the sweeps run
earlier on the same netlists and the first form, so only the count deck and the tank decks ran again; one worker
each, three side by side) met every row, with 16 toggles to FLAG at 0.782672, 0.783347 and 0.782227 us and every
count deck's CMP rise 0.28 to 0.43, 0.41 to 0.62 and 0.20 to 0.31 ns after the CKS fall that clocked its flop. The
full sweeps of the first form on 79315d4 had given the same FLAG times to 0.001 ns and the same records but for
the constants' sum.

In `make robust` on a298c8e (`bench/robust.py --jobs 4 --bench lockdet`, typ, ss and ff; the tree differed from it
in this note alone) every count and CI deck ran to its end under every change, every figure stayed within its
tolerance, and every lockdet and refdet row was met in each baseline. FLAG rose at 0.782672, 0.783344 and 0.782228
us at typ, ss and ff, and moved 0.016 ns at most, at ff under reltol 5 % tighter.
