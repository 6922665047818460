# A case statement on a string in Icarus

**Seen.** The first run of the logic bench stopped on "VVP ERROR: %cmp/u operand width mismatch" at the case
statement that picks the bench case from its plusarg, after running the branch.

**Cause.** Icarus 13 compiles a `case` on a `string` as a bit-vector comparison of mismatched widths.

**Fix.** The bench picks its case with an if-else chain of string `==` comparisons.

**Shown by.** Every case of the logic bench runs to its `case NAME failures = N` line.
