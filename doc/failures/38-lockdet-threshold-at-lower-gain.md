# 38: lockdet threshold too close to the sample's peak at ss

**Seen.** After the drive was lowered to vcobuf's level, a slow-beat deck at ss (2.5 MHz beat, held samples rising
by about 10 mV an edge) tripped CMP at a held sample of about 90 mV with the 4 uA offset current, against an
A_s of about 0.11 V/rad. At a beat the sample would barely cross V_OS at its peak.

**Cause.** V_OS was sized as 0.4-0.5 of an A_s of 0.3 V/rad. It also rises at ss, where A_s is lowest.

**Fix.** With 2 uA the same deck tripped between 27 and 58 mV at ss and between 32 and 62 mV at typ, but a short
in-lock run at typ already held replica samples of 61 mV (bank offset, replica offset and lock-phase error
together). The offset sources XM27/XM35 are now 1.5/0.5 um (3 uA), which tripped between 59 and 100 mV at typ.
The margin is small on both sides, because A_s is small.

**Shown by.** The slow-beat decks at typ and ss (scratch), and the lockdet bench's quiet and beat rows at typ, ss
and ff.
