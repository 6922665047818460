# 244: the loop bench's operating-point deck at ff found its point at one VI of four

**Seen.** The loop bench at ff (`signoff sim signoff/tally-lock.toml loop --corner ff`, schematic) after gmpump's
change of failure note 240: the ten-cycle run's operating-point deck, the whole top on transistors with the tank
held, found no operating point at VI 1.5649, 1.5659 and 1.5639 V, and found one at 1.5669 V. The two
operating-point decks took 1024 CPU s side by side (load 5 to 7 on eight cores), where they take some 45 s at typ.
The bench would have gone on from the fourth of its five VIs.

**Cause.** We ran the first failing deck (VI 1.5649 V) by hand on the same header and cells (ngspice 45, signoff's
start-up file, one thread). From its start ngspice printed "The temperature limiting function received NaN":
vcobuf's followers charge the samplers' coupling capacitors to their 1.6 V bias at once, and the heat of that pulse
in their self-heating network is the failure of the lockdet decks in failure notes 159 and 232. Dynamic gmin, true
gmin and source stepping then failed, and the transient operating point stopped with "timestep too small". With a
.nodeset of vcobuf's emitters at 1.6 V alone it failed in the same way. With the emitters at 1.6 V and both
followers' thermal nodes at 5 K above ambient, gmin and source stepping still failed, but the transient operating
point finished and the deck ran to its end.

**Fix.** The loop bench's operating-point decks (bench/loop.py, transistor_operating_point) start vcobuf's emitters at
1.6 V and its thermal nodes at 5 K with a .nodeset, as lockdet's count deck does. A .nodeset is only Newton's first
guess and is released once the point is found. The runs keep their own operating point, or the operating-point
deck's as their nodeset, as before.

**Shown by.** By hand, the whole deck's operating-point deck at typ (fe84060's decks with this gmpump) and the
ten-cycle run's at ss (the loop bench at ss on a095a4e), each with and without the .nodeset: each found its point
through dynamic gmin stepping both ways, with the same mean VI to eleven digits (1.24553 V at typ, 0.94966 V at ss).
The loop bench at ff on this change (`signoff sim`, 3a87763 with this change, load 4 to 6) found both
operating points at the first VI, in 102 CPU s side by side, and went on into its runs; the clean-clone CI on the
commit that lands it runs the bench whole at every corner.
