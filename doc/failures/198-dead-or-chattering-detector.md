# 198: a dead or chattering lock detector left no trace in STATUS

**Seen.** The logic bench's detector cases run around the RTL of 689d6a2 (this branch's bench in Verilator, pump trim
01): with CMP stuck low or high from power-up, FLL ended after 0.5 us of quiet with the tank 23 MHz off (13.8 MHz
after HANDOVER), and LOCK rose at 11.8 us with nothing in STATUS to say that the detector never answered. With CMP
flipping at random every 50 ns on average, LOCK rose at 29.7 us, FLAG took it down, and the run reached FAIL only at
64.8 us, with no status bit for the lost lock. In the design plant the sub-sampling loop pulled the stuck cases' 13.8
MHz in during CHECK, so LOCK was never high off frequency there; the review's plants did not pull it in.

**Cause.** A CMP that never toggles passes FLL's quiet test at once. Entering LOCKED cleared the retry counts, so a
detector that flags after each lock only ends in FAIL by chance, and nothing recorded the loss.

**Fix.** FLL counts CMP's quiet only after a toggle in the run, and a run without one goes to the 5 us time-out. A run
from mid-window (after SEARCH, BIAS or PRESET) without a toggle sets cmp_silent; a REF_LOST pulse in LOCKED sent the
loop, still locked, through FLL with CMP quiet, and that must not set it. Leaving LOCKED with enable set sets
lock_lost (sticky, write 1 to clear). The retry counts are kept until LOCKED has held four windows without FLAG, and a
FLAG before then counts as a failed CHECK.

**Shown by.** The logic bench on this branch: stuck low and stuck high lock at 11.8 us with cmp_silent set and LOCK at
most 0.000 MHz off (fault_lock_off_mhz); glitching and chattering end in FAIL at 24.5 and 26.0 us, LOCK never high.
