# The search's first count ran before PRE had settled

## Seen
`make settle` at typ, ss and ff (`doc/search-settling.md`, failure note 136): a fast VREG ramp carries VC and VI
to about 2.47 V, and at the end of BIAS, when the search's first count started 0.3 us later, VI was still 0.47 V
(typ), 0.66 V (ss) and 0.26 V (ff) above mid-window, some 70 to 100 MHz of tank at ss. The first step of the
binary search was then taken on a frequency that far off. With PRE held high through the ramp, as the logic now
holds it from reset, VC still stood at 2.36 / 2.40 / 2.29 V when VREG was up, and reached 10 mV of V_B after 2.9 /
4.1 / 2.0 us. The same runs gave 13 ns at most for a bank step to settle within 0.3 MHz, against the 0.3 us that
every count waited. The model and the logic bench start VC and VI at 0 V at PG, and missed this.

## Cause
PRE's current comes from lpf's divider (4 kohm at V_B) through NMOS switches whose source is V_B when VC is high,
so the time constant is 0.33 to 0.55 us and the first few hundred millivolts from VREG pass more slowly still.
BIAS's 1 us had been set for R_PRE C_I = 0.2 us.

## Fix
The first count of each search waits 2 us (3 us of PRE after BIAS, some 50 mV at ss) and every later count 0.1 us.
PRE is on in RESET and LDO as well, so that an enable that comes microseconds after VREG finds VC and VI at
mid-window. PRESET after a CENTRE step lasts 1.2 us, which brings a VI alone at a rail within 10 mV at ss. The logic
bench's plant takes R_PRE = 4.3 kohm, the typ time constant over C_I. A stiffer preset in lpf (a PMOS beside each
NMOS switch) would shorten all of this and has not been built.

## Shown by
The logic bench: every case passes, the cold start at design values locks in 13.5 us, and the bent band
placements with a CENTRE step in 18.7 to 20.0 us (20 us plus one CENTRE step's 6.2 us allowed).
