# 253: the loop bench's settling run at ss changed banks under a change of a part in 10^9

## Seen
The clean-clone CI on 8885850 read settle_bw 3.53 MHz at ss, where the loop bench at ss on d7021c7 (signoff sim
on a clean clone) reads 3.72 MHz; typ and ff read as before to the printed digit. The settling run's
first sampled edge falls on bank A at 44.02 degrees in 8885850 and on bank B at 45.21 degrees in d7021c7, and every
later edge is on the other bank in turn; the fitted G_I factor went from 0.167 to 0.123 and the model's error on the
run from 6.8 to 7.7 %.

## Cause
The settling deck finds refbuf's toggle flop in whichever of its two states the operating point lands on, as the
pump's settling deck once did (failure note 168), and nothing presets it. The two settling decks differ only in the
stand-in oscillator's fitted amplitude and tail current, by a part in 10^9 (0.440851652 against 0.440851654); the ldo's
new switch is the only change to the decks that fit them. Run by hand, the 8885850 settling deck with d7021c7's ldo
put back, and again with d7021c7's compiled logic, stayed on bank A with the same waveforms to 2 mrad of tank
phase: the switch in the deck and the logic do not pick the bank, the fitted values' last digits do, through the
operating point.

## Fix
Not made yet. settle_bw holds on either bank (3.53 and 3.72 MHz
against 3 MHz), and the ten-cycle run at ss kept its bank. The mend is the one of failure note 168: preset the flop's
nodes in the settling deck's operating point, with the REF delay taken again for that bank; it stays open as the
pending review case loop-settle-parity.

## Shown by
Not yet: the settling run at ss and ff with the flop preset, twice under a change of its fitted stand-in.
