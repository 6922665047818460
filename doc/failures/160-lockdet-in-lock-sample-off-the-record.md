# CI's in-lock sample is not the lock deck's

## Seen
CI's 6.4 GHz deck with its own step below lock (commit 943d74c's deck code) was run by hand on the committed records
of 2f9d85c at each corner, with signoff's header and netlist of the lockdet bench and the swing those records were
run at (1.069 / 1.018 / 1.100 V pp), beside the sweep's lock deck of the same code. A_s from the two steps agreed,
and the replica's in-lock sample as it rests (lock_sample_mv, the largest held sample over the last period pair)
did not:

| corner | A_s, lock deck and CI | in-lock sample as it rests | phase off the banks' zero | in-lock sample at the banks' zero |
|---|---|---|---|---|
| typ | 0.18758 and 0.18782 V/rad (+0.12 %) | 12.71 and 12.96 mV (+2.0 %) | -0.0167 and -0.0160 rad | 15.83 and 15.96 mV (+0.8 %) |
| ss | 0.12256 and 0.12270 V/rad (+0.12 %) | 10.19 and 12.01 mV (+17.9 %) | -0.0279 and -0.0167 rad | 13.61 and 14.06 mV (+3.4 %) |
| ff | 0.24613 and 0.24487 V/rad (-0.51 %) | 14.59 and 11.17 mV (-23.4 %) | -0.0017 and -0.0151 rad | 15.01 and 14.88 mV (-0.8 %) |

## Cause
Each deck rests a little off the banks' zero. The lock deck's loop opens up to LOCK_TOLERANCE from it and records the
zero as CI's lock phase, and CI's trim ends some 0.016 rad short of it. The replica's samples move with the phase at
A_s, so the two decks' samples as they rest differ by the two residuals times A_s (1.4 mV at ss, 3.3 mV at ff).

What is left at ss is CI's warm start still settling. Over the lock deck's last three period pairs the sample at
the banks' zero reads 13.58, 13.59 and 13.61 mV, and over CI's 14.30, 14.16 and 14.06 mV, so CI comes down towards
the lock deck's value and is still 0.45 mV above it when its quiet stretch ends. sspd's own banks show the same, half
their difference reading 8.45 mV in CI against 8.06 mV. This is the warm start's remaining error of failure note
128 (REF's short first low half and what it moves).

## Fix
Partial. CI compares the replica's in-lock sample at the banks' zero, the largest held sample less the mean of
sspd's two banks, which both runs measure alike (lock_sample_zero_mv in the record and in CI), and A_s from its own
step. The residual's share is then gone, at typ and ff the two runs agree within 0.8 %, and A_s within 0.51 % at
every corner. At ss CI still reads 3.4 % above the record, so with these netlists CI's lockdet bench fails the 2 %
comparison at ss. A warm start that settles within the quiet stretch (REF starting in its low half with refbuf's
input pinned, as failure note 128 proposes) or a longer quiet stretch in CI would remove it. Neither was built here.

## Shown by
The hand runs above. `make lockdet-sweep CORNER=typ` on 943d74c and the lockdet bench at typ on the record it wrote:
A_s 0.1896 against 0.1895 V/rad (+0.05 %), the in-lock sample at the banks' zero 16.09 against 15.97 mV (+0.80 %),
where the samples as they rest read 13.06 against 12.75 mV (+2.4 %). `make lockdet-sweep CORNER=ff` on 54abebb and
the lockdet bench at ff on it: A_s -0.14 %, the in-lock sample at the banks' zero 13.54 against 13.66 mV (-0.89 %),
as they rest 10.15 against 13.66 mV (-25.7 %). At ss the sweep on the new swing did not reach a lock figure (failure
note 162), so the ss comparison above is the only one made.
