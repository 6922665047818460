# 158: the count deck's 250 ps step flipped the toggle chain at ff

**Seen.** With lockdet's decision flops in (failure note 156), the lockdet bench's count deck at ff (its deck
function run by hand, schematic, carrier scaled by the new lock deck's A_s of 0.2504 V/rad) raised FLAG at
347.5 ns after six toggles, with no edge of g, and stopped at 768 ns with timestep too small in vcobuf's x0.xqn. The
same deck on the carrier of the old A_s (0.2461 V/rad) ran through but raised FLAG at 697.5 ns after 13 toggles. In
a rerun of that deck with the chain's nodes saved, q2 and q3 fell and q4 rose within one 250 ps step, the step in
which d1 rose mid-hold, and FLAG and CMP overshot to 1.33 and 1.35 V on the 1.26 V supply. The old netlist on the
new carrier counted 16 to FLAG.

**Cause.** A numerical one. Nothing in the new devices is wired to the chain, and the same deck with its step
limited to 100 ps counted on without a flip past 720 ns. A decision in the middle of a hold moves d1, both flops'
inputs and the open master within one step, and at 250 ps Newton's solution settled three of the chain's latches in
their other state. The chain was already sensitive to the step: at 500 ps FLAG never rose at typ.

**Fix.** The count deck runs at a 100 ps step limit (COUNT_STEP in bench/lockdet.py).

**Shown by.** The count deck at 100 ps at typ, ss and ff, each with its corner's new lock deck's A_s: 16 toggles to
FLAG at every corner, FLAG 0.783 / 0.788 / 0.782 us after RST (0.779 us at typ and 0.777 us at ff before) and 0.86 /
1.18 / 0.63 ns after the 16th toggle. The shorter step costs some 15 % more Newton iterations (67,836 against 59,592
at typ).
