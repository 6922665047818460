# fllacq cannot be brought to five CPU minutes

## Seen
fllacq at typ took 725.4 CPU seconds (367.6 s wall, two workers, other benches running on the machine) against
the five minutes that a bench other than the loop bench may take. The figures were `fll_settle_us = 3.548`,
`fll_err_mhz = 0.015793` and `fll_ki_mhz_per_v = 162.683`. In the last clean-clone CI run, with every bench side by
side, the same bench took 1217 s.

## Cause
The two 6 us acquisition runs take about 680 of the 725 s, and the nine oscillator decks of the fit about 45 s
(some 4.7 s a deck, 0.8 s of it parsing and the operating point). Each acquisition run is about 430,000 Newton
iterations over 96,000 time points (a hand run of the bench's deck from 6.45 GHz, 286 CPU s), and one iteration
costs about 0.6 ms, nine tenths of it in loading the PSP devices.

We split the iterations by holding parts of the deck still in 0.3 us runs from 6.45 GHz.

| deck, 0.3 us | Newton iterations |
|---|---|
| the bench's deck | 22769 |
| EN low (pfd held in reset, fllpump off) | 16299 |
| EN low, R held low | 11130 |
| EN low, the stand-in's phase stopped | 12186 |
| EN low, both held | about 6000 (a 0.1 us run, tripled), two a time point |

So the 100 ps step limit itself costs about a quarter of the iterations (two for each 100 ps point). R's edges
cost another quarter, the divided clock's edges a fifth, and the pfd's pulses with the pump's answer a bit more
than a quarter. A step that holds an edge takes about six iterations. The edges and the pulses alone
come to some 280 iterations a reference cycle, which is about 400 s for the 2400 cycles of the two runs, whatever the
step limit.

We tried these on the same 0.3 us run, and on 1 us and 6 us runs where noted.

| change | iterations | result |
|---|---|---|
| none (100 ps, trapezoidal, xmu = 0.45) | 22769 | a 25 ps limit moves VC by 0.35 mV |
| 150 ps | 6 % and 2 % fewer over 1 us | ran from both sides |
| 250 ps | 19953 | the 1 us run from 6.35 GHz stopped on a time step at 0.306 us (node vreg) |
| 1 ns | | stopped on a time step at 0.188 us (node vreg) |
| Gear, 100 ps, rshunt 1e12 ohm | 27273 | ran |
| Gear, 250 ps, rshunt 1e12 ohm | 32929 | the DN flop missed a divided edge at 77.5 ns, and VI then moved the wrong way (VC 57 mV off at 0.3 us) |
| backward Euler (xmu = 0), rshunt 1e12 ohm | 21612 | the pfd left its first edges in the other state (VC 27 mV off) |
| reltol 2e-3 or 5e-3 | 19896, 19468 | ran |
| trtol = 20 | 20316 | ran; with the clock of the next row every step sat at the limit, and both 6 us runs stopped on a time step (3.50 us, node ib, and 5.14 us, node vreg) |
| R from a tanh source with no breakpoints | 20932 | over 6 us from 6.45 GHz, 390734 iterations against 430598, settled at 3.591 us against 3.321 |
| the same without the CKR buffer | 19038 | |
| a tanh stand-in with 20 fF on its output | 23588 | |

Each run with longer steps that failed either stopped at a divided edge, on a Newton failure that no smaller step
cured (nodes ib and vreg), or landed a flop on the wrong side of its edge, because a latch that Newton does not flip leaves no
truncation error to reject the step. Smaller steps at the edges (trtol 3 or 1) cost more iterations than they save.

## Fix
None in the bench. The runs keep 100 ps steps, the default tolerances and R's pulse source. The changes that ran
through save at most 15 %, which is far from the budget. The one of them run over 6 us (the tanh clock) moved the
settling time by 0.27 us, and reltol 5e-3 lets VI's Newton iterations stop 6.5 mV apart, about 1 MHz of the band.
The step limit's own quarter cannot be had without the time-step stops above. Five CPU minutes would need about
half the simulated reference cycles, which two 6 us runs do not allow. The oscillator decks could save some 7 s with
staircase band ends.

## Shown by
The fllacq run at typ named above (schematic, band 3) and hand runs of its own acquisition decks, with the same
fit and starting points, on ngspice 45 at typ.
