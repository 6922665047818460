# 172: the samplers drift after the operating point, and the loop runs read the drift as gain and offset

**Seen.** The loop bench at ss on f43f63d: the ten-cycle run's held samples fall by 0.190 V/rad of error over the
run, where the zero decks at a steady phase give 0.124 to 0.131 V/rad (failure note 170), and the model ends
+6.69 degrees off the run (+5.61 degrees with A_s at the lock zero).

**Cause.** Every deck here finds its operating point with the tank at rest, so sspd's coupling capacitors and its
held common mode settle without the carrier and then move once it runs. At a fixed phase the zero decks' held
samples rise over their first 40 ns (edges 2 to 10 and 3 to 11) by 9.5 and 7.5 mV on banks A and B at ss, 7.2 and
6.2 mV at typ, and 5.7 and 4.6 mV at ff, slowing with a time constant near 30 ns, like the creep after a phase step.
The ten-cycle run starts the same way. Its held sample rises as the loop pulls the error in, so the run's line fit
takes the drift for slope: between edges 2 and 10 the held sample moves from −82.3 to −33.4 mV over 17.3 degrees,
0.162 V/rad, and some 9 mV less drift leaves 0.132 V/rad. The drift also moves the held sample's zero during the run,
by some 8.5 mV over 0.131 V/rad, 3.7 degrees, which is part of the final offset.

**Fix.** None here. The loop bench could start its runs with sspd's coupling and common-mode nodes at their running
state, as the lockdet bench's warm start does for its own deck, so that the comparison sees the loop alone.

**Shown by.** The zero decks' samples at each edge (model bench at typ, ss and ff on afe0944, `zero_plus` and
`zero_minus` in the run folder) and the loop bench at ss (`ten_gain_v_per_rad`, `model_offset_deg`).
