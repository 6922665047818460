# fllacq's longer step limits still stop with VREG's capacitor in place

## Seen
fllacq at typ (schematic, band 3, fit slope 162.68 MHz/V, commit 7b3e82c, three workers, other benches on the
machine) took 746.9 CPU s (372.9 s wall) against the 300 s that a bench other than the loop bench may take:
`fll_settle_us = 3.164`, `fll_err_mhz = 0.0028762`, `fll_ki_mhz_per_v = 162.68`. From 6.45 GHz the loop settled
at 2.956 us, mean error 0.0007 MHz, and from 6.35 GHz at 3.164 us, 0.0029 MHz. Failure note 105 ran its longer step
limits before failure note 106 put the ldo's output capacitor on VREG, so we ran them again on the bench's own decks.

We ran each deck by hand over the whole 6 us (the kit's models through signoff's start-up file, one thread), from
both sides, with only the step limit changed. The f differences compare f(VI(t)) with the 100 ps run from the same
side.

| step limit | from 6.35 GHz | from 6.45 GHz |
|---|---|---|
| 100 ps (the bench) | settled 3.164 us, 431220 Newton iterations | settled 2.956 us, 427735 iterations |
| 150 ps | stopped at 1.577 us, node ib | settled 2.611 us, 0.0075 MHz, 392862 iterations, f up to 1.23 MHz apart, 0.20 MHz in the last 1 us |
| 250 ps | stopped at 0.316 us, node vreg | settled 2.346 us, -0.0099 MHz, 368567 iterations, f up to 3.31 MHz apart, 0.066 MHz in the last 1 us |
| 500 ps | stopped at 1.234 us, node vreg | stopped at 0.572 us, node vreg |
| none (6 us) | stopped at 0.083 us, node ib | stopped at 1.176 us, node ib |

We then split the Newton iterations on 0.5 us runs from 6.35 GHz. Each row changes the bench's deck (100 ps,
trtol 7, xmu 0.45, R from a pulse source) in what it names.

| deck, 0.5 us from 6.35 GHz | Newton iterations | time points (rejected) | result |
|---|---|---|---|
| the bench's deck | 38404 | 8087 (878) | ran: the reference |
| KLU in place of Sparse | 38262 | 8069 (875) | ran |
| itl4 = 20 or 40 | 38404 | 8087 (878) | ran, the same steps |
| trtol = 10 | 34426 | 6920 (148) | ran |
| trtol = 20 | 34805 | 6567 (2) | ran |
| trtol = 50 | 33608 | 6563 (0) | ran |
| trtol = 20, xmu = 0.4 or 0.49 | 34829, 33596 | 6569 (2), 6566 (0) | ran |
| trtol = 20, 150 ps | | | stopped at 0.362 us, node r2 |
| trtol = 20, 250 ps | | | stopped at 0.321 us, node r1 |
| trtol = 20, 500 ps | | | stopped at 0.211 us, node ib |
| xmu = 0.3, 250 ps | 42329 | 6136 (836) | ran |
| xmu = 0.3, 500 ps | | | stopped at 0.048 us, node ib |
| xmu = 0.2, 1 ns | | | stopped at 0.038 us, node ib |
| R from a tanh source, 50 ps edges, no breakpoints | 33782 | 5939 (637) | ran |
| the same with trtol = 20 or 50 | 29677 | 5005 (0), every step at the limit | ran; over 6 us with trtol 20, from 6.35 GHz it stopped at 0.765 us (node ib), from 6.45 GHz it settled at 2.911 us in 335074 iterations |
| the same with trtol = 10, over 6 us | 336428 | | ran from 6.35 GHz: settled 3.185 us, 0.0252 MHz, f up to 0.81 MHz apart, 0.27 MHz in the last 1 us |
| tanh, trtol = 20, xmu = 0.4, over 6 us | 332911 | | ran from 6.35 GHz: settled 3.136 us, 0.0244 MHz; with k = 34.97 in place of 35 in the tanh (the same 50 ps edge) it stopped at 1.626 us, node ib, in the sweep on eba7b64, which from 6.45 GHz settled at 2.687 us in 324575 iterations |

Device loading took 24.6 of the reference's 26.9 s of analysis, 0.64 ms a Newton iteration on a quiet machine and
up to 1 ms with every core busy.

## Cause
VREG's capacitor does not take the stiffness off node vreg. Each cap_cmim plate has 55 mohm in series, so the eight
plates hold vreg through about 7 mohm, and the 0.1 pF that vreg sees directly gives a time constant near 1 fs. The
CKR buffer's input (r1 and r2, a few fF behind 50 ohm) is stiff in the same way, and ib is where the fllpump's
enable gates meet its bias diode. On such nodes the damped trapezoidal rule leaves an error that changes sign every
step, and once the steps between events grow past 100 ps a Newton failure follows that no smaller step cures. Where
that happens depends on where the steps land, so the run from above went through at 150 and 250 ps and the run from
below did not. More damping (xmu = 0.3) holds the nodes at 250 ps but costs more iterations at the edges than the
longer steps save. A tanh clock with trtol = 20 lets every edge pass in 100 ps steps, which is the same failure:
some settings run through and a change of the fourth digit of the edge's sharpness makes the same deck stop.

The longer steps also move the loop: from above, 150 ps settled 0.35 us earlier and 250 ps 0.61 us earlier, with
f(VI) up to 3.3 MHz from the 100 ps run during the acquisition. Both stay inside the margin of fll_settle, but a step
limit that stops from below cannot stand in for the 100 ps runs.

The rejected time points are truncation-error rejections, since raising itl4 leaves every step the same. trtol = 20
rejects almost none of them and saves 9.4 % of the iterations on the short run. trtol = 50 saves 3 % more but no
longer limits the step at the edges at all, so it was not taken. The tanh clock's fifth fewer iterations are not
taken either, since whether its run from 6.35 GHz reaches 6 us is decided by where the steps land at node ib.

## Fix
Partial. The step limit stays 100 ps with xmu = 0.45 and R's pulse source, and trtol goes to 20. Over 6 us, in the
recorded sweep on 72ae717 (`doc/fllacq-sweep.md`), trtol 20 took 391878 and 388236 Newton iterations from above
and below against 427735 and 431220 with trtol 7 (8 % and 10 % fewer, 313 and 301 CPU s against 333 and 408 s
beside other benches). It moved the settling times by -0.120 and -0.049 us and the mean errors by -0.0007 and
+0.0037 MHz, and f(VI(t)) by at most 0.80 MHz during the acquisition and 0.042 MHz over the last microsecond, all far
inside the rows' margins (5 us against 3.1 us, 1 MHz against 0.007 MHz). With both runs in the bench this would be
some 660 CPU s (those two runs and the fit's decks), still over the budget. Failure note 131 takes the second step.

## Shown by
The fllacq run at typ named above (`build/signoff/fllacq-before`), the hand runs of its two acquisition decks in the
tables (ngspice 45 at typ, each with `rusage all` for its iterations), and `make fllacq-sweep CORNER=typ` on 72ae717.
