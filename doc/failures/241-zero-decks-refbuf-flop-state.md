# 241: the zero decks' operating point put refbuf's flop in the other state at ff

## Seen
The model bench at ff (`signoff sim signoff/tally-lock.toml model --corner ff`, schematic) on fe84060 with gmpump's
R_D of rhigh at 13.8 um (failure note 240, not yet committed) stopped with "zero decks: the kicked sample is bank
B's, so refbuf's flop started the other way". The first saved point of zero_plus read CKS0 at 0.000 V and CKS1 at
1.260 V, where the scan deck of the same run started with CKS0 at 1.260 V. The same bench with R_D at 14 um ran, and
its zero_plus started with CKS0 at 1.260 V.

## Cause
Since failure note 221 the zero decks take Newton's operating point, and only bank B's held nodes are held through
it. Nothing there sets refbuf's toggle flop, whose keepers favour one state but do not force it, so either state is
an operating point. Which one the transient's operating point reached at ff hung on a resistor in gmpump, a block
the flop does not see. The bench's check caught it, as it should, but a deck that turns on such a small change is a
defect.

## Fix
The zero decks hold refbuf's flop nodes (`.ic`) through the operating point in the state with ck and CKS0 high (Q,
M1 and S1 at VDD, QB, M2 and S2 at 0), which is where a plain `op` of the failing ff deck and of the ss deck puts
them, so bank A tracks at the operating point and is kicked on the second edge. The bench fails if refbuf is not the
deck's X1.

The pump settling deck's own flop state (Q low, QB high, M1 high, S1 low) was tried first. It is not an operating
point of the zero decks, so the flop left it at the first time point, and A_s fell from 0.1394 to 0.1340 V/rad at ss
and from 0.1950 to 0.1936 V/rad at typ (model bench, R_D at 13.8 um), so it was not kept.

## Shown by
The model bench at typ, ss and ff on 9f194c1 (failure note 240 has its figures). The zero decks ran at every corner
with bank A kicked, and A_s is the same as where the transient's operating point had found that state by itself:
0.1394 V/rad at ss as without the hold (R_D at 13.8 um), and 0.2336 V/rad at ff against 0.2337 without it (R_D at 14
um). A unit test checks the flop's `.ic` line in the zero deck.
