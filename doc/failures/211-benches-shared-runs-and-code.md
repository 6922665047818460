# 211: benches took each other's runs from a deck cache, and imported each other

**Seen.** `sim.run_deck` kept a deck cache in each sign-off run (failure note 187): a deck whose whole input had
already run in that sign-off run took the earlier run's files. The fllacq bench took its op_0 deck from the vco
bench's folder, the loop and model benches took each other's band decks, preset deck and loop fits, whichever ran
first, and a planted fault's rerun made only the decks that its patch reached. Within one bench too: a lone
`signoff sim signoff/tally-lock.toml pump --corner typ` on c418e99 gave its turnon_k1 decks the files of its
turnon_k0 decks (shared.txt in their folders). The benches also imported each other. vco and loop imported each
other, model imported five benches, match.py (a library) imported the model and pump benches, and lockdet, refloss,
fllacq, settle, pump and flow each imported at least one other bench.

**Cause.** The cache was added to bring the benches' CPU down, against the rule that benches share no results and
write no cache. The imports grew because each bench took the deck code it needed from the bench that wrote it
first.

**Fix.** The cache is taken out. `run_deck` runs each deck in its own folder, and the code and tests that only the
cache used are gone, so every bench and every fault's rerun makes each run it reads. The deck code that several
benches write was moved, unchanged, into modules below the benches:

| module | contents |
|---|---|
| `bench/top.py` | oscillator and band decks with the tank's loads and their runs, preset deck on bgr and ldo, tank start and common mode, warm-start codes |
| `bench/detector.py` | lock detector decks: carrier, REF and its disturbance, phase loops, warm start, waveforms |
| `bench/pump_decks.py`, `bench/ldo_decks.py` | block decks of the pump cells and of bgr and ldo that the model bench writes too |
| `bench/fits.py` | the model's loop fits, which the loop bench runs through match.py |
| `bench/testbench.py` | the logic's testbench runs that the flow bench takes too |

A unit test reads every `[[bench]]` command of the configuration, follows each script's imports through bench/ and
model/, and fails when one reaches another bench's script or a script is missing.

**Shown by.** The loop, lockdet, model, vco, fllacq, refloss, pump, ldo, divchain, tap and logic benches at typ,
each in its own `signoff sim` run, on c418e99 and on a6f6cc2 of this branch. Every deck.sp of the branch's runs is
the baseline's (the pump bench's turnon_k1 decks now run in their own folders) and every figure is the same. The
fllacq bench fails on both at the same point, its run from below stopping on a time step at acquire_below. On this
branch the lockdet and fllacq benches stop at their record checks, because the constants that their records sum
under the vco label no longer include the eight that only the vco bench uses (COIL_OHM_A_SIDE, BAND_SETTLE_NS,
START_NS, SMALL_START_NS, SMALL_VPP, SETTLED_SHARE, SMALL_SIGNAL_VPP, LEAST_GROWTH_POINTS). Every other sum matches.
With those eight added back to top.py in a scratch copy, both record checks passed and both benches' decks and
figures were the baseline's. Until the sweeps are run again at each corner (`make lockdet-sweep`, `make fllacq-
sweep`), CI's lockdet and fllacq benches fail those checks.

CPU moved little in these runs, since each bench ran alone in both (the pump bench 36.5 and 41.7 CPU s, the model
bench 238.3 and 274.5 s, on a machine shared with other work). In one sign-off run the loop bench now makes the
model's loop fits itself (123 CPU s of its 959 at typ), and each fault's rerun makes its whole bench.

**Later.** Both sweeps were run again after the biases from bgr (failure note 219): the lockdet sweep at typ, ss and
ff on e6d2280, the fllacq sweep at typ on 69603d9, and CI's lockdet and fllacq benches pass their record checks on
them. The lockdet record was made again at every corner after the count deck's fixes (failure notes 232 and
234), its last runs on 513e8c8.
