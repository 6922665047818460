# 70: CKR chatters after a loss of reference, and REF_LOST falls again

**Seen.** The lockdet bench's loss decks were run alone on the schematic (scratch runs, one worker) with the
disturbance of the bench: 30 mV pp at 37 MHz and 30 mV pp at 3.17 GHz in series with REF's generator, and
50 mV pp at 50 MHz on VDD. With REF stopped low, CKR rose again 56 ns (typ) and 53 ns (ff) after the last REF edge,
so ckr_parked_edges was 1 at both. REF_LOST had set at 23.6 ns (typ) and 17.9 ns (ff) and fell with that edge. At ss
and with REF stopped high, no late edge came within the 70 ns that the decks run after the stop. The typ deck, run
on to 200 ns after the stop, gave 6 CKR rising edges 18 to 33 ns apart, following the 37 MHz tone, and REF_LOST rose
four times and fell three times. The old refstop deck, with no disturbance, shows none of this.

**Cause.** After a loss the coupled input relaxes to vt with R1 C1 = 12 ns, and the first stage idles at its own
trip point. In the run a1 swung about ten times as far as in did, so the second stage's 0.1 V skew is worth only
about 10 mV at the input, against about 30 mV of disturbance there. Once in has come within a few tens of
millivolts of vt, about 50 ns after the stop, each swing of the slow tone crosses the second stage's trip, and CKR
follows. The timer restarts on every rising edge.

**Fix.** CKR now has its own branch in refbuf, a Schmitt trigger on in followed by three inverters up to the
former driver's size. On a slow triangle, with the replica beside it, its thresholds sit at vt + 0.148 / -0.152 V
at typ, +0.140 / -0.145 V at ss and +0.145 / -0.153 V at ff. A lost reference leaves in inside that band, so CKR
holds its last level. The old CKR driver stays on a3 as a dummy into 24 fF, so that the sampling path keeps the
load on which the loop's preset phase was calibrated. With in at vt the trigger draws 7 to 8 uA at typ and up to
16 uA at ff.

**Shown by.** The same loss decks at typ, ss and ff (scratch runs, schematic) give no CKR edge after the loss, and
REF_LOST at 23.8, 27.8 and 18.0 ns in both decks. The 200 ns run at typ gives no CKR edge and REF_LOST stays up.
A probe deck of 20 reference cycles with a 5 ps step limit and the carrier off places the CKS0 and CKS1 falling
edges 0.20 ps later at typ, 0.13 ps at ss and 0.22 ps at ff, and their skew within 0.01 ps of where it was. Most
of the change comes from the trigger's gates on in. The same deck with 0.01 fF added on a3 moved them by 0.02 ps.
The scan deck can't resolve this: that 0.01 fF moved its CKS0 delay by 0.3 ps and its in-lock phase by 0.14 rad.
CKR itself now comes 297 ps after REF's rising edge at typ instead of 166 ps (395 and 227 ps at ss and ff).

**Whole bench at typ.** The lockdet bench at typ (signoff sim, schematic) gives refdet_flag_ns 23.77,
refdet_high_ns 23.79, ckr_parked_edges 0 and refdet_false 0. Against the old refbuf, run with the same bench code
in a scratch folder, cks_edge_ps stays at 28.09 and cks_skew_ps reads 2.48 instead of 1.88. lock_toggles reads 2
instead of 0, with a replica peak of 71 mV instead of 63 mV. The scan and quiet decks scatter by more than this.
With 0.01 fF added on a3, the old refbuf gave a 46.5 mV peak and a skew of 2.26 ps. On the new refbuf, 0.01 fF on
a3 gave 54 mV and no toggle, and 0.01 fF on sr, a node of the CKR branch alone, gave 69 mV and 2 toggles. At typ
the quiet row's margin is thus inside the bench's numerical scatter, and this run misses it.

**Still open.** CKS0 and CKS1 still chatter after a loss (3 CKS0 rising edges in the 200 ns run at typ). CKS0 also
clocks the logic at the top level. REF_LOST gates EN_SS, but the logic keeps getting these slow edges until the
reference returns.
