# 245: the model bench stopped before its loop figures at the temperature crossings

## Seen
`signoff sim signoff/tally-lock.toml model --corner ss --at temp=-40` and `--corner ff --at temp=125` on 202f1cf
(schematic) stopped before the linear loop. At ss and -40 C the scan deck's operating point left refbuf's flop with
bank B tracking, and the zero decks' levels were refused ("CKS0 0.000 V and CKS1 1.140 V at the operating point, bank
A must track"). At ff and 125 C the scan's 17 cycles held no falling sample of the replica past V_OS ("CMP never
fell over the scan"). Run by hand at ss and -40 C, the PFD deck's first DN pulse rose 1.2 ns after its R edge, inside
the 2 ns from which the deck counts one pulse ("2 pulses in 1 cycles"), and REF_LOST rose 40.3 ns after the last
edge, past the refdet deck's 40 ns span. With the new samplers (failure note 246) the scan deck's transient
operating point ran vcobuf's self-heating to NaN at ss and -40 C on its 1 ns steps and at typ and -40 C on 0.25 ns
steps, the lockdet sweep's lock and sweep decks did the same at ss on 1 ns steps with vcobuf's start, and at typ and
-40 C the zero decks came out of their operating point with bank B tracking although refbuf's flop was held in the
other state ("the kicked sample is bank B's"). Past those points, the bench at ss and
-40 C did not finish in 30 minutes: the relock scenario's warm start waited for EN_SS without a limit, and the
sequencer had ended in FAIL once the regulator's PG came after the LDO state's time-out.

## Cause
Each deck was sized on the three sign-off corners alone, where slow transistors are hot and fast ones cold.

## Fix
- The scan covers a whole turn of the carrier and one more edge pair (23 cycles), so that where the replica's sample
  passes V_OS and both zeros of the held sample lie inside it at any corner and temperature.
- The zero decks take the tracking bank's level at the scan's operating point, bank A's where CKS0 is high and bank
  B's own where CKS1 is. The zero decks still hold refbuf's flop with bank A tracking.
- Every detector deck that starts from zero (scan, lock, sweep, count, loss and refdet decks) takes 0.25 ns steps in
  its transient operating point and starts vcobuf's emitters at 1.6 V and its thermal nodes at 5 K with a .nodeset,
  one constant of the detector decks that the loop bench's operating-point decks take too.
- The zero decks hold both banks' nodes at the tracking level through the operating point, and read the kick on
  whichever bank's sample it falls: the banks are copies.
- The PFD deck runs to 8 ns and reads its pulse from 3.5 ns, halfway between the two R edges.
- The refdet deck runs 60 ns past the last edge.
- The scenarios' warm start waits for EN_SS within the lock limit and fails its check after it.

## Shown by
The model bench at ss and -40 C on these changes (schematic, 370 CPU s) ran to its end: bandwidth 1.504 MHz (band 3
at the window's top, K_I 5.6 MHz/V), least phase margin 57.7 degrees, loop gain 1.387 MHz/rad, and 14 failed
assertions in the scenarios, where the cold starts end in FAIL. At ff and 125 C the bench with the first four changes
ran to its end: bandwidth 9.494 MHz, least phase margin 65.1 degrees, loop gain 5.896 MHz/rad. The rows that judge
the bandwidth and phase margin at both ends of the temperature range are bandwidth_temp, phase_margin_temp and the
three margin rows with `_temp`.
