# 177: the whole deck found no operating point at typ with the tank free

**Seen.** The loop bench at typ on 9e5c8fa (and in the clean-clone CI on 7190162): the ten-cycle deck's operating
point failed at all five VIs tried (1.2433 to 1.2473 V). Dynamic gmin, true gmin and source stepping failed and the
transient operating point stopped on its time step, so the bench ended with no waveform. At ss and ff the same deck
converged in some 25 s.

**Probed.** Copies of the failing deck, run by hand at typ:

| change | operating point |
|---|---|
| the oscillator as its stand-in, or div2q as its stand-in | converged |
| div2h and cml2cmos as stand-ins | failed |
| the header's temperature at 20 or 30 C | converged |
| at 26.9, 27.01 or 28 C | failed |
| a nodeset of every node from the two converged decks above | failed |
| a nodeset of the HBTs' thermal nodes | failed |
| gmin and source steps at 50, or 1000 Newton iterations | failed |
| the vco, ldo, sspd, lockdet and gmpump netlists of 86daf0b, alone or all together | failed |
| a DC source across TP and TN, common mode free | failed |
| TP and TN both held by .ic, 49.4 mV apart about 2.4945 V | converged (106 s) |

**Cause.** Not run down to one device. The deck fails only with the real oscillator and the real div2q together, in
a band of temperature around typ's 27 C, and no initial guess helps, which points at an ill-conditioned Jacobian
there rather than a poor start. Holding the tank's common mode removes it.

**Fix.** The ten-cycle deck's operating point holds the tank as the run does: TP - TN at the start voltage, about
VREG less half the tail current through one winding (the preset deck's VREG and tail current). The run then holds
its tank about the same common mode taken from that operating point's VREG. Both are the tank's own DC common mode
to within the winding's drop (2.3 mV at typ), so the held nodes draw no common-mode current.

**Shown by.** The loop bench at typ, ss and ff.
