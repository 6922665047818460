# 33: lockdet comparator output never crossed the inverter at ss

**Seen.** A DC sweep of lockdet's comparator (held inputs at 0.56 V common mode) tripped CMP at 0.16 V at typ
and ff, but CMP did not switch at ss (1.14 V, 125 C) over the whole sweep up to 0.6 V.

**Cause.** The p pair's sources sit at about V_CM + V_SG, close to VDD at ss. That left the tail sources and their
enable switches in triode, so the current steered into `dn` was too small to lift it past the inverter's trip.

**Fix.** Tail and offset sources are 4/0.5 um (lower V_dsat), the enable switches 4 um, and the first output
inverter is n-heavy (trip near 0.35 V). R_D went to 15 kohm to bring V_OS back towards 0.4 A_s.

**Shown by.** The same sweep after the change: V_OS is 0.16 V at typ, 0.19 V at ss and 0.17 V at ff, with the
22 kohm R_D used at that point.
