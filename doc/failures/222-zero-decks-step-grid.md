# 222: the zero decks' A_s moved with their step grid

## Seen
With the zero decks on Newton's operating point (failure note 221, f8fc98a), the model bench at ss ran under each
change of `make robust` on zero_plus and zero_minus (`TALLY_ROBUST_CHANGE`, `TALLY_ROBUST_DECKS=zero_plus:zero_minus`,
`signoff sim ... model --corner ss`). Every deck ran to its end, but with the step limit 5 % shorter A_s went from
0.14208 to 0.14137 V/rad (0.50 %) and bw_mhz from 3.1272 to 3.1108 MHz (0.52 %), where make robust allows 0.5 % on
each. Run by hand, the deck of 9533993 (the ideal 50 uA and the 300 ns transient operating point) moved the same way,
from 0.14139 to 0.14067 V/rad, so the decks had this before note 221.

We ran the pair by hand at other step limits, from the bench's own ss and ff decks (A_s in V/rad, 30 ns after the
step):

| step limit | ss | ss, 5 % shorter | ff | ff, 5 % shorter | iterations a deck |
|---|---|---|---|---|---|
| T_vco/12 (as before) | 0.14208 | 0.14137 | 0.2313 | 0.23123 | 19000 to 21000 |
| T_vco/14 | 0.14162 | 0.14127 | | | 21000 |
| T_vco/16 | 0.14131 | 0.14126 | 0.2358 | 0.23338 | 23000 to 26000 |
| T_vco/24 | 0.14114 | 0.14113 | 0.23421 | 0.23417 | 32000 to 35500 |

## Cause
The step limit binds over most of the deck, and it divides the reference period (32 carrier cycles), so every
sampling edge meets the step grid at the same place and the error made there adds up over the edges. A step 5 %
shorter moves that place, and so the figure. At T_vco/12 the error was 0.7 % at ss and 1.2 % at ff against T_vco/24,
and at T_vco/16 it was 0.7 % at ff, where the 5 % change also moved A_s by 1 %.

## Fix
The zero decks take T_vco/24. Their iterations go from some 19000 to 32000 to 34500 a deck, 1.7 times as many,
which took the pair from 84 to 166 s of CPU at ss in the model bench (other work shared the machine in both runs).
The loop bench runs the same fits and pays as much (ci-cpu-time stays pending).

## Shown by
The model bench on eddcdd9 at ss, whole, with each change of `make robust` on the two zero decks: A_s 0.14114 V/rad
as it stands, 0.14113 with the step limit 5 % shorter, 0.14114 with reltol 5 % tighter and 0.14114 with the stimulus
1 fs later; bandwidth 3.1090, 3.1090, 3.1089 and 3.1090 MHz. At typ / ss / ff the bench read A_s 0.1969 / 0.1411 /
0.2342 V/rad (0.1958 / 0.1421 / 0.2313 on T_vco/12), the share -0.0589 / -0.0592 / -0.0492, and bandwidth 5.64 /
3.109 / 7.73 MHz (5.61 / 3.127 / 7.63), with the figures of failure note 221.
