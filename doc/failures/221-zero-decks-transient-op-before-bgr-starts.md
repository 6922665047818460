# 221: the zero decks took their operating point before bgr had started

## Seen
The model bench at ss on f5472ed (`signoff sim signoff/tally-lock.toml model --corner ss`, schematic) stopped at
zero_plus with "The temperature limiting function received NaN" and then "Transient op failed, timestep too small,
initial timepoint: trouble with x0.xqp" (vcobuf's npn). zero_minus stopped in the same way. The two decks took their
operating point from `optran 0 0 0 1n 300n 0`, a 300 ns transient from zero, and since failure note 219 their gmpump
takes IB from bgr's IB4. With the ideal 50 uA source in its place, the deck of 9533993, the same deck ran.

We ran the decks and parts of them by hand on the same ss header (ngspice 45, signoff's start-up file, one thread).

| deck, 300 ns transient operating point | result |
|---|---|
| zero_plus as the bench wrote it, 1 ns steps | stopped at its first time point, every node NaN |
| the same with the ideal 50 uA in place of bgr | ran |
| bgr and gmpump alone, 1 ns steps | stopped at the first time point, trouble named at xbgr.xq1 |
| bgr alone, its eight outputs into 18 kohm, 1 ns and 0.25 ns steps | stopped at the first time point |
| bgr alone, 0.1 ns steps; and on 1 ns steps at typ and at ff | ran |

Where it ran, bgr had not started by the end of those 300 ns. Alone, it read VBG 0.880 / 0.762 / 0.847 V at typ /
ss / ff there (ss on 0.1 ns steps), and reached 1.198 / 1.209 / 1.192 V within 1.0 / 1.0 / 1.5 us of the transient
that followed. Into gmpump's diode at typ, IB4 is 50.9 uA at Newton's operating point, but after the transient
operating point (on 0.1 ns steps) it read -28 uA at t = 0 and 1.4 uA at 58 ns, where the zero decks end. So the
decks that ran at typ for failure note 219 (A_s 0.1895 V/rad, share -0.064) had gmpump on a few microamperes. The
300 ns also left gmpump's LP, 2 pF drawn down by 10 uA, at 1.12 V, where Newton's operating point and a 5 us
transient both put it at 0.34 V at ss. That holds for the deck of 9533993 too.

## Cause
A transient operating point starts every node at zero with every source at its value. bgr takes over a microsecond
to start from there, and at ss, with its HBTs at 125 C, the first time point on 1 ns steps ran their self-heating to
NaN, which then spread to every node (vcobuf's npn is only where ngspice named it). bgr is not shown at fault. It
starts from zero on 0.1 ns steps at ss, and Newton's method finds its operating point at every corner, as in the
top's decks. Newton does print the NaN message on bgr at ss and recovers through its dynamic gmin stepping, in the
band and preset decks as well.

## Fix
The zero decks find their operating point as the top's decks do: Newton's method from the `tran` line, with
`.options rshunt=1e12` as in the top. bgr and gmpump then start at their own operating points.

Failure note 37 chose the transient operating point because the holding bank's nodes float in DC. Under Newton,
leakage alone sets them, near 1.03 V at ss against 0.475 V on the tracking bank. On the bench's ff deck that start
failed dynamic gmin, true gmin and source stepping, and only ngspice's own transient fallback got through. At ss the
held common mode carried the start for tens of nanoseconds, which took 3 % off A_s. So bank B's held nodes in
sspd (VB_P, VB_N) and in lockdet's replica (hb_p, hb_n) are held (.ic) through the operating point at the levels of
bank A's, which tracks there, read at the scan deck's operating point in the same run. The bench then fails if
refbuf's flop starts the other way, with bank B kicked.

The same pair at ss, run by hand with the bench's phase, swing and step of then (T_vco/12, failure note 222):

| operating point | A_s 30 ns after the step (V/rad) | share | A_s 130 ns after the step |
|---|---|---|---|
| 300 ns transient, ideal 50 uA (as on 9533993) | 0.1414 | -0.0596 | 0.1445 |
| Newton, bgr, holding bank left to leakage | 0.1368 | -0.0599 | 0.1442 |
| Newton, ideal 50 uA, holding bank left to leakage | 0.1367 | -0.0602 | |
| Newton, bgr, holding bank held (the fix) | 0.1421 | -0.0591 | |

The last column comes from the same decks run on to 31 edges. Both settle near 0.1445 V/rad, and the fix reads
nearest it 30 ns after the step. The bias current itself moved A_s by under 0.1 %.

## Shown by
The model bench (`signoff sim ... model`, schematic, one ngspice a bench, the machine shared with other work) on
f8fc98a, with this fix alone, and on eddcdd9, with the zero decks' step of failure note 222 too, against the
clean-clone CI on 9533993:

| figure | 9533993, typ / ss / ff | f8fc98a | eddcdd9 |
|---|---|---|---|
| A_s (V/rad) | 0.1955 / 0.1414 / 0.2316 | 0.1958 / 0.1421 / 0.2313 | 0.1969 / 0.1411 / 0.2342 |
| memory share | -0.058 / -0.060 / -0.047 | -0.0583 / -0.0591 / -0.0473 | -0.0589 / -0.0592 / -0.0492 |
| K_P (MHz/V) | 39.28 / 37.70 / 40.78 | 39.14 / 36.92 / 43.41 | the same |
| K_I at the preset (MHz/V) | 164.6 / 128.0 / 178.2 | 163.5 / 140.6 / 189.3 | the same |
| bandwidth (MHz) | 5.63 / 3.13 / 7.13 | 5.61 / 3.127 / 7.63 | 5.64 / 3.109 / 7.73 |
| bw_margin_lo (MHz) | 5.05 / 3.13 / 6.57 | 5.04 / 3.127 / 6.97 | 5.07 / 3.109 / 7.07 |
| phase margin (deg) | 70.8 / 73.2 / 69.2 | 70.8 / 72.0 / 69.2 | 70.9 / 72.0 / 69.2 |
| lock_time, worst placement (us) | 21.7 / 22.6 / 19.4 | 21.58 / 22.59 / 20.50 | the same |

The zero decks converged through dynamic gmin stepping at every corner, and on f8fc98a A_s and the share are within
0.5 % and 0.002 of 9533993's. K_P and K_I come from the band decks, whose tail has been bgr's IB0 since failure note
219 (0.926 V pp at ff), not from these decks. At ff they are 6 % higher, so bw_margin_hi is missed there (7.73 MHz
against 7.2) and so is lock_time (20.50 us against 20).

At ss the zero decks also ran to their end under each change of `make robust` on eddcdd9 (the model bench whole with
the change on zero_plus and zero_minus): A_s 0.14113 (step limit 5 % shorter), 0.14114 (reltol 5 % tighter) and
0.14114 (stimulus 1 fs later) against 0.14114, and bandwidth 3.1090, 3.1089 and 3.1090 MHz against 3.1090.
