# 84: stepping the bank bits inside one oscillator deck did not give the next band

**Seen.** To measure several bands from one operating point, a hand-run deck at typ stepped the bank bits from band 1
to band 2 to band 4 at VI 1.87 V, each step at the end of a 1.5 ns window as vco's staircases step VI. Band 1 read
6.695 GHz, as in its own deck (6.695 GHz), but the window after the step to band 2 read 6.80 to 6.81 GHz, band 0's
frequency, where band 2's own deck gives 6.583 GHz.

**Cause.** Not isolated. The bit turned off took its capacitor away at once, while the bit turned on had not
switched its capacitor in 3 ns after the step. The bit switch's nodes are pulled to VSS by small devices once the
switch turns on, and the deck shows that this takes longer than the windows leave.

**Fix.** Every oscillator deck keeps its bits fixed. The bench measures bands 0 and 7 at both ends of the window and
takes the bands between from the bank's binary weighting, 1/f² moving in equal steps from band to band at a given VI.
On the parameter files of the clean-clone CI run, where every band was measured, that rule gives every band end within
2.8 MHz (ss, band 4 at 1.87 V) and the lock band's ends within 1.0 MHz.

**Shown by.** The hand-run deck at typ (schematic, one run), the check on the stored parameter files at typ, ss and
ff, and the model bench at the three corners.
