# 81: the model bench's refdet deck stopped at ff with "Timestep too small"

**Seen.** The first refdet deck of the model bench (refbuf and refdet alone, CKS0 and CKS1 on 30 fF, a 5 ps
print step and a 40 ps step limit) ran at typ and stopped at ff with "Timestep too small; initial timepoint: trouble
with node ref".

**Cause.** Not isolated. The deck differed from the lockdet bench's loss decks, which run at ff, in two ways at once:
it left out sspd and lockdet on CKS0 and CKS1 (with SP and SN at DC), and it used a 5 ps print step where they use 1 ps.

**Fix.** The deck is now the loss decks' circuit (`lockdet.body` with the carrier off and refdet on) and their
steps, without the disturbance. The real next stages load refbuf, as every bench must.

**Shown by.** A hand run of the new deck at ff: REF_LOST 18.4 ns after the last REF edge, against 17.98 ns in the
lockdet bench with its disturbance; then the model bench at the three corners.
