# 210: an FLL time-out handed over a band that cannot reach 6.4 GHz, and LOCK rose 10.6 MHz off

**Seen.** The model bench at ss on 659777e (`signoff sim signoff/tally-lock.toml model --corner ss`), placement
skew 2 at −0.5 band steps: LOCK at 14.43 µs with the tank 10.6 MHz from 6.4 GHz, and 1062 ppm off 3 µs later. The
same plant and placement in Icarus with a state trace added read as follows.

| step | from (µs) | what the trace shows |
|---|---|---|
| SEARCH | 5.38 | counts 252, 261 and 256 on bands 4, 2 and 3; band 3 is kept |
| FLL on band 3 | 6.80 | the tank reaches band 3's floor, 8 MHz above 6.4 GHz, by 8.8 µs and stays there |
| CENTRE | 10.07 | VI 0.41 V past LO, VC 0.80 V; with the pump off VI comes back to 0.76 V, so FLL resumes |
| FLL | 10.37 | VC falls to 0.67 V, VI to 0.49 V, and CMP beats at 8 MHz throughout |
| CENTRE, HANDOVER | 12.10 | time-out; VI back at 0.65 V with the pump off, no rail, so no step |
| CHECK | 12.70 | count 1025, one count over; the 8 to 10.5 MHz beat gives fewer than 16 toggles a window |

**Cause.** Band 3 bent at skew 2 bottoms out at 6.4105 GHz and is flat from 0.63 V up to about 1.0 V, inside vimon's
window (LO at 0.60 V). The helper drives VC down that flat stretch without moving the tank, so VC had not passed LO
when the 5 µs ran out, and CENTRE's rail test with the pump off (design review H5) found no rail. The time-out then
went to HANDOVER although CMP was still beating. CHECK could not see the tank either: one count is 6.25 MHz and a
tank 1.3 counts off reads 1025, and FLAG needs a beat of some 9.4 MHz.

**Fix.** Two changes in the sequencer.
- A time-out with CMP still beating and VI past LO or HI in the last 1 µs of the run steps the code at once towards
  that rail, as a rail that holds does. Without a recent rail a time-out still goes to HANDOVER.
- CHECK passes only once CMP has been quiet for 1 µs, which no beat above about 0.7 MHz allows. A count and a
  window that have passed are given up after 4 µs in CHECK if CMP has not settled, and FLL runs again.

With CHECK guarding the beat, FLL's quiet test came down from 2 µs to 1 µs, and HANDOVER from 0.3 µs to 50 ns
(VI and VC meet in CENTRE already).

**Shown by.** The model bench at ss on this branch (`signoff sim signoff/tally-lock.toml model --corner ss`, the
plant of 659777e): skew 2 at −0.5 steps band 3 to 4 in CENTRE and locks at 20.18 µs, and all 24 placements lock
with the tank at most 0.024 MHz off while LOCK is high. The logic bench on this branch (`signoff sim
signoff/tally-lock.toml logic`): 0 failures, lock_off_mhz 0.019.
