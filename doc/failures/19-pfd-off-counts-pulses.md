# pfd_off counted pulses, not levels

## Seen
The pump bench's `pfd_off_pulses` counted rising crossings of VDD/2 on UP and DN while EN was low. An UP held high
from the start of the run, the worst case for the helper loop, has no rising crossing there and counted 0.

## Cause
A count of pulses is blind to a level that is already high when the window opens.

## Fix
The figure is now `pfd_off_level_pct`, the highest level of UP and DN from the first sample to EN's rise, as a
share of VDD, and the pfd_off row fails above 50%. The measurement is `highest_share` in the pump bench, tested
with a held level, a pulse, a quiet line, a rise after the window and short or garbled waveforms.

## Shown by
pump (schematic) at typ, ss and ff: `pfd_off_level_pct` = 0.00076, 0.00065 and 0.00100, every other figure as
before (`pfd_reset_ps` = 132.19, 153.51 and 107.82); 51.4, 54.9 and 39.7 s of CPU.
