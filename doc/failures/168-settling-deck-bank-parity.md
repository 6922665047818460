# 168: the settling deck's step fell inside a hold

**Seen.** The first pump settling deck at typ, run by hand, put CKS0's falls at 6.47, 16.47 and 26.47 ns, where the
lockdet decks have them at 1.47, 11.47 and 21.47 ns, so each bank's step came halfway through its hold rather than
its tracking phase. That deck also ran two copies of gmpump and lpf, stepped up and down, at 10 ps steps for 58 s.

**Cause.** refbuf's toggle flop takes whichever state the operating point finds. The lockdet decks reach theirs
through a 300 ns transient operating point with REF at its mean, and the settling deck's direct operating point
found the other one.

**Fix.** The deck presets the flop's six nodes (.ic) in the state whose first REF edge makes CKS0 fall, and the
measurement fails unless CKS0 falls at the kicked edge. One copy serves, since the banks' switching ripple is under
1 % of the 50 mV step and the level before the step is taken off, and 25 ps steps serve the pump's nanoseconds; the
deck then took 21 s at typ on a loaded machine.

**Shown by.** The model bench's settling deck at typ, ss and ff, whose settled gains match the DC deck's to 0.1 %.
