# 127: the loop bench's retry message voided its own run

**Seen.** Clean-clone `.ci/run` on 719e92a: the loop bench at typ ran both runs to the end (locked, 2.5 ppm,
model_err_pct 5.5 %), yet signoff gave every loop row at typ no value, quoting the bench's line "settle_op failed at
VI 1.3206 V (ngspice failed in ... timestep too small ...)". The ss and ff runs, whose operating points converged at
the first try, were judged.

**Cause.** signoff voids a run whose output quotes an ngspice error. The bench's retry of a failed operating point
printed the first line of ngspice's error, so a retry that then succeeded still voided the corner.

**Fix.** The retry messages name the folder and the next VI only, and the error stays in that folder's ngspice.log.
A deck that fails at every VI still fails the bench with the error.

**Shown by.** The clean-clone `.ci/run` on 72eefec: the same retries at typ (settle_op at 1.3216 V, the settling run at
+1 mV) and every loop row judged at every corner.
