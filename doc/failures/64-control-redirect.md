# Comparisons in the smoke deck

**Seen.** The first run of `tests/cases/cosim_smoke.sp` measured every output correctly, but printed
"ambiguous output redirect" and an empty `cosim_ok`, and `bench/cosim.py smoke` failed on the missing figure.

**Cause.** In ngspice's control language `>` and `<` redirect output, also inside `let`.

**Fix.** The deck compares with `gt` and `lt`, and sums the outputs' first points for the operating-point check
(the control language's `max` takes one vector).

**Shown by.** `python3 bench/cosim.py smoke`: `cosim_ok = 1`. With the CTRL write changed to code 1 the same deck
prints `cosim_ok = 0` and the command exits 1.
