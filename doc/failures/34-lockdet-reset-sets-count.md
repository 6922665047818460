# 34: lockdet came out of reset with a count of 30

**Seen.** In the lockdet bench at typ (first run), FLAG rose 0.12 ns after RST was released in the in-lock deck,
with no CMP toggle at all. An exploratory deck showed the chain at 11110 after reset.

**Cause.** Stages 1 to 4 are clocked by the previous stage's qb, which is high during reset, so their slaves are
transparent. The master's NOR held kb low under reset, the slave passed it on, and q = NOR(ks, RST) went high the
moment RST fell.

**Fix.** The master's reset gate is a NAND with the complement of RST, which holds kb high under reset. A
transparent slave then reads q = 0 before and after the release.

**Shown by.** A counter deck at typ, ss and ff (CMP toggles at 20 MHz, the first during reset): FLAG rises at the
16th toggle after release (841 ns), stays high past 32 and 40 toggles, and falls only with RST.
The lockdet bench was rerun at typ after the fix.
