# 132: the refloss bench's BIAS deck ran at d_cosim's truncation tolerance

**Seen.** The first whole run of the refloss bench at typ (`signoff sim signoff/tally-lock.toml refloss --corner
typ`, schematic, three workers) took 188 s of analysis time in its BIAS deck alone, 1.39 us of which 1.07 us come
after REF's return, and 265 s for its three decks. The BIAS deck took 69442 time points (12751 of them rejected) and
224769 iterations, and with REF running its step averaged 23 ps against the 40 ps limit. Device loading was 173 s
of the 188 s. At ss the bench would have been at the 300 s budget.

**Cause.** ngspice lowers trtol from 7 to 1 when a deck has XSPICE devices in it, and says so in the log ("Reducing
trtol to 1 for xspice 'A' devices"). d_cosim and its bridges are such devices. With REF running, the step is set by
the truncation error at refbuf's edges rather than by the step limit, so the tighter tolerance took about twice the
time points. The lockdet bench's loss decks, which have no XSPICE device, run at 7.

**Fix.** bench/refloss.sp sets `xtrtol=7`, which gives the truncation tolerance of the lockdet bench's loss decks.
The loop bench's settling run does the same (failure note 122).

**Shown by.** The next run at typ took 109 s in the BIAS deck and 31 and 30 s in the warm decks, 173 s for the
bench. At ss it took 138 s and at ff 195 s. At typ the figures were hold_failures 0 with 3, 2 and 3 CKS0 rising
edges while REF was stopped, REF_LOST after 23.78 ns, and the logic resumed 50.7, 55.7 and 1040.7 ns after REF
returned. The first run's figures can't be compared, since its refdet timer started uncleared, so REF_LOST was high
from the operating point.
