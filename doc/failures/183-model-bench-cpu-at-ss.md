# 183: the model bench took 499 CPU s at ss

**Seen.** The model bench at ss on 9e5c8fa (`signoff sim signoff/tally-lock.toml model --corner ss`, schematic, one
worker) took 499 CPU s against the 300 s that every bench but the loop bench may take a corner, and CI runs it twice
a corner, since the lpf fault reruns it. Its decks took, in seconds of wall time on one core:

| part | s |
|---|---|
| zero decks (two) | 210 |
| phase scan | 85 |
| oscillator decks (eleven) | 82 |
| refdet deck | 39 |
| preset, pump settling, pfd and the other block decks | 62 |
| scenarios in Icarus | 21 |

**Cause.** The zero decks and the scan are 6.4 GHz decks at T_vco/12 that carry all of lockdet, whose 217 MOS
devices make about half of each iteration's loading, although only lockdet's front end (a copy of sspd's banks with
the comparator's gates on its held nodes) and its clock gates reach SP/SN and CKS0/CKS1. The scan needs lockdet
whole, for the replica's V_OS, and at ss the replica's sample crosses V_OS in the scan's last two cycles, so the
scan can't stop earlier. The zero decks measure sspd's banks only.

**Fix.** None here. These were tried on the zero decks, with A_s and the memory share required within 0.5 %:

| zero decks | loading a deck | A_s | share |
|---|---|---|---|
| T_vco/10 in place of T_vco/12, ss | 7 to 14 % fewer iterations | +0.49 % | 0.0 % |
| T_vco/8, ss | 32 % fewer time points | +1.5 % | +0.7 % |
| lockdet replaced by an sspd with 5 fF on each held node, as the vco bench loads SP/SN, ss | about half | +2.8 % | +0.6 % |
| the same with lockdet's comparator enables and decision-flop clock gates on CKS0/CKS1 (the gates bench/refloss.sp hangs on them), ss | 54 % less | -0.38 % | +0.35 % |
| the same, typ | 52 % less | -0.49 % | +0.32 % |
| the same, ff | no operating point | | |

The sspd copy needs the transient operating point on 0.25 ns steps (on 1 ns steps it stopped with "timestep too
small" at ss), which costs some 4100 iterations in place of 1390, and at ff even those ran vcobuf's self-heating to
NaN. The last rows would take about 100 s off the model bench and as much off the loop bench at ss and typ, but
they were not taken: A_s sits at the edge of its tolerance and ff finds no operating point.

**Shown by.** The decks above, run by hand from the ss, typ and ff zero decks of the loop bench's fits (failure
note 182), each pair read with the model bench's own zero_values.
