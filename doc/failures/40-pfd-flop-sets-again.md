# pfd flop sets again after its reset

## Seen
A first run of the fllacq deck at typ (placeholder fit, 1 us) started 50 MHz above 6.4 GHz. VI fell for 0.3 us and
then rose by 0.27 V in 80 ns although the oscillator was still fast. The UP and DN traces showed each flop set a
second time about 0.4 ns after every reset, while its clock was still high, so the detector pumped up for most of
each cycle.

## Cause
D is tied high, so the master holds a 1 unless the reset writes a 0 into it. The master's reset went through its
NAND only, and the keeper (a 0.5 um inverter through a 0.5 um transmission gate) could not pull the master's input
low within the 150 ps of the reset pulse. When the reset ended with the clock still high, the slave passed the
master's 1 again.

## Fix
An NMOS (1/0.13 um) on each master's input, gated by RST, writes the 0 within the pulse. The pump bench now also
fails if a flop gives more than one pulse a reference cycle.

## Shown by
The same 1 us deck after the change: VI falls steadily from 1.70 V to 1.24 V (6.4 GHz at 1.25 V in the
placeholder fit). pump bench at typ: `pfd_reset_ps = 177.995` with one pulse a cycle.
