# 13: singular matrix at the vco's bias taps

**Seen.** After the varactor taps (note 11) went in, the scratch run of the vco bench at typ stopped at band 2,
VI = 0.5 V: "ngspice failed ... (exit 0, singular matrix)". The log shows "Warning: singular matrix: check node
xvco.t2" on the first operating-point attempt, then dynamic gmin stepping, which converged.

**Cause.** The tap nodes reach DC only through long rppd resistors, and the r3_cmc model's first iteration from
zero leaves T2 without a usable conductance. ngspice recovers, but the bench runner treats the warning as a failed
run. Removing the tap's cap_cmim also avoided it, which points at the solver's pivoting, not at the circuit.

**Fix.** The bench decks set `rshunt=1e15` (1 fA at 1 V on every node), which gives the first iteration a
conductance everywhere. Any deck that instantiates the vco needs the same option.

**Shown by.** `signoff sim signoff/tally-lock.toml vco` at typ, ss and ff: every band runs.
