# 159: the loss decks' transient operating point ended in NaN at ff

**Seen.** On the netlists with sspd's new re-bias (failure note 155) and lockdet's decision flops (failure note 156),
the lockdet bench's two loss decks at ff (bench/lockdet.py's loss decks run by hand, schematic) stopped in their
transient operating point: "The temperature limiting function received NaN", every node NaN, and timestep too small
in vcobuf's x0.xqn. The model bench's refdet deck, the same circuit without the disturbance, failed the same way at
ff (signoff sim model --corner ff), so that bench gave no figure at ff. At typ and ss the model bench's refdet deck
ran, and so did the loss decks at ss.

**Cause.** A numerical one, in the start from zero. The refdet deck at ff ran with either change alone (sspd and the
replica's resistors with the old comparator, or the flops with the old resistors) and failed with both, also with
1 fF more on d1 and with the flops' keepers taken out. Its transient operating point ran with a 20 ns span and
failed with 300 ns. A plain transient from zero with 1 ns steps and the sources held stopped 0.71 ns in, in
vcobuf's self-heating, while the same run on 0.1 ns steps reached 300 ns, by when refbuf's toggle flop had flipped
once and the held nodes had settled.

**Fix.** The loss decks take their transient operating point on 0.25 ns steps (op_step in bench/lockdet.py). On the
failing deck at ff, 0.5 and 0.25 ns both ran, and 0.25 ns costs some 1,700 Newton iterations more than 1 ns. The
model bench's refdet deck still uses 1 ns steps.

**Shown by.** The loss decks at typ, ss and ff on 0.25 ns steps: REF_LOST 23.78 / 27.76 / 17.98 ns after the last
REF edge stopped low and 23.79 / 27.77 / 17.99 ns stopped high, as before, no CKR edge after the stop and no false
flag. The model bench's refdet deck at ff, run by hand on 0.25 ns steps, gave REF_LOST 44.47 ns into the run, as it
did with the old netlists on 1 ns steps.
