# fllacq's acquisition runs do not take longer steps

## Seen
fllacq took 1219 CPU seconds at typ in the last clean-clone CI run, against an aim of 400 s, and its two 6 us
acquisition runs took most of it. A 0.3 us run from 6.45 GHz at typ (the bench's deck with a fitted stand-in of 165
MHz/V) took 22339 Newton iterations over 4801 time points, 465 of them rejected. Device loading took 88 % of the
run, about 1 ms an iteration for the deck's 126 PSP devices.

## Cause
The 100 ps step limit sets a floor of 50 points a reference cycle. The edges of R, the divided clock and the pfd's
pulses add some 30 more, and each point takes four to five iterations. We tried these on the same 0.3 us run.

| steps and options | iterations | result |
|---|---|---|
| 100 ps | 22339 | ran: the reference |
| 100 ps, abstol 1e-10 A, vntol 1e-5 V | 21921 | ran |
| 250 ps | 18982 | ran |
| 250 ps, trtol = 20 | 16483 | ran |
| 250 ps, trtol = 20, abstol 1e-10 A, vntol 1e-5 V | 16295 | ran |
| 500 ps | | stopped at 0.264 us on a time step, node ib |
| 250 ps, R a sinusoid into the CKR buffer | 26628 | ran, 2428 points at eleven iterations each |
| 250 ps, Gear of second order | | stopped at 0.162 us on a time step, the stand-in's first inverter |

The whole bench with 250 ps steps and trtol = 20 then stopped on a time step in both acquisition runs, at 1.474 us
from above and at 0.712 us from below, both at node ib, the fllpump's bias input. This is the ringing of note 45:
the trapezoidal rule, damped by xmu = 0.45, does not hold nodes whose own time constant is a few ps once the steps
between events grow past 100 ps.

## Fix
None for the acquisition runs. They keep 100 ps steps and the default tolerances. The bench's nine oscillator decks
now cost about a quarter of what they did (notes 51 and 52).

## Shown by
fllacq at typ before and after, run on the same machine with other benches beside it. The nine oscillator decks took
26 to 32 s each before and 7 to 9 s after, and the bench 1510 and 1321 CPU seconds. The acquisition runs took 634
and 656 s before and about the same after, so the bench stays near three times its aim. From above the loop settled
at 3.321 us in both, from below at 3.554 us before and 3.548 us after, and the mean errors over the last microsecond
moved by less than 0.0001 MHz; the fit's slope at 6.4 GHz went from 162.62 to 162.68 MHz/V.
