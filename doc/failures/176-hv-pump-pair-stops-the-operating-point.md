# 176: an hv input pair holds the pump's gain at any held level, but the sampler decks find no operating point

**Seen.** With gmpump's input pair as sg13_hv_pmos 4/0.45 um, G_P from the model bench's gmpump deck is flat over a
held common mode of 0.25 to 0.6 V (49.2 uA/V at ss and 64.8 uA/V at ff with the n-wells on VREG, within 11 % with
each well on its source), where the lv pair loses two thirds of it over the same span. R_D at 31 um puts G_P near 54 / 63 / 72
uA/V at ss / typ / ff. With sspd's stronger switch of failure note 175 and lockdet's replica copied, the model
bench's zero decks at ss stop at their transient operating point ("timestep too small", first at vcobuf's XQN),
with either well connection. A plain `op` of the same deck converges.

**Cause.** Not run down. The transient operating point starts Newton from zero without gmin or source stepping,
and the hv pair's larger threshold is the only change against the decks that converge.

**Fix.** None kept, since the model bench's operating-point method is not part of this change.

**Shown by.** Hand runs of the zero decks at ss (sspd, lockdet and gmpump swapped in the cells file) and of the
gmpump deck with the common mode swept at ss, typ and ff, on 9e5c8fa.
