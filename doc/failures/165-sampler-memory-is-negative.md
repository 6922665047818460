# 165: the sampler carries a negative share of its last sample, not the positive one of the ten-cycle fit

**Seen.** Failure note 125 put the share of the last held sample carried into the next at 0.14 / 0.28 / 0.19
(typ / ss / ff), from a fit of the ten-cycle run's own samples with five unknowns. The design review's linear loop
with those shares raised the bandwidth by up to 20 % and took 2 to 4 degrees of margin. The model bench's memory
deck (the scan's circuit with gmpump on the held nodes, the carrier at the banks' rising zero, one bank A sample
kicked by 0.2 rad) reads −0.120 / −0.124 / −0.114 on 9eec48c's netlists and −0.117 / −0.122 / −0.110 with gmpump's
1 um mirrors (failure note 164). The lockdet sweep's lock deck, with 5 fF in place of the pump, recorded −0.106 /
−0.104 / −0.102.

**Cause.** A kick moves the next bank's sample against it, so the memory adds a little lead. At typ m = −0.12 moves
the worst point's bandwidth from 5.61 to 5.53 MHz and its margin up 0.8 degrees, against a share of +0.14 that
would move them to 5.75 MHz and down 1.2 degrees (the linear loop on the typ parameters, no pump settling). The
ten-sample fit was not run again here. Over ten edges the last sample and the present phase differ by one edge's
change of the error, so such a fit trades the share against the amplitude, which note 125 already called an
indication. The share also depends on where the carrier sits: 0.6 rad from the zero it read −0.093 at typ (a hand
run of the memory deck).

**Fix.** The model takes the share from the memory deck at the scan's zero, as v_s = (1 − m) A_s sin θ + m v_s in
the plant and as (1 − m) / (1 − m z⁻¹) in the sampled loop, and the scan's A_s is divided by the memory's gain at
the scan's rate (1.005 at typ).

**Shown by.** The model bench at typ, ss and ff (`memory_share`).
