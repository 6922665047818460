# 164: the pump's outputs lagged their held sample by most of a hold, and the loop rose over 8 MHz at ff

**Seen.** The model bench with the pump's settling fitted from its own deck (gmpump into lpf with the measured
varactors, a 50 mV held-sample step, refbuf clocking), `signoff sim` at typ, ss and ff on 9eec48c's netlists:

| corner | VP's mean delay | R_P C_P | tau_P | tau_I | bandwidth over the points | least phase margin |
|---|---|---|---|---|---|---|
| typ | 7.36 ns | 2.49 ns | 4.87 ns | 4.65 ns | 5.87 to 6.41 MHz | 66.7 deg |
| ss | 8.77 ns | 2.99 ns | 5.78 ns | 5.56 ns | 3.58 to 4.06 MHz | 68.1 deg |
| ff | 6.41 ns | 2.10 ns | 4.32 ns | 4.10 ns | 7.61 to 8.20 MHz | 63.9 deg |

At ff band 3 at its preset VI read 8.20 MHz, over the bandwidth row. Without the settling the same points gave
7.11 MHz there.

**Cause.** Each output follows a new held sample through the mirrors' gate nodes NP and NN, then through the
source mirrors' PD and ID. With 2/2 um units those nodes carry, by their gate area, some 0.5 to 0.7 pF at about
20 uA, near 2 ns each, so the outputs reached their new current only late in a 5 ns hold. The lag is phase lost at the crossover
(360 f_c tau, some 7 degrees at typ) and peaks the closed loop most where the crossover is highest, at ff.

**Fix.** gmpump's mirror units are 1/1 um in place of 2/2 um (load and dump diodes, the P and I sinks and feeds,
both source mirrors and the two replicas that set HN and LP), the same W/L and unit counts, so that the levels, the
output ratios and the trim steps hold. In hand runs of the settling deck at typ, halving only the NMOS units gave
tau_P 2.72 ns and tau_I 2.50 ns, only the PMOS units 3.78 ns and 5.88 ns, and both 1.63 ns and 1.42 ns. The model
bench on the changed netlist:

| corner | tau_P | tau_I | G_P R_P | bandwidth over the points | least phase margin |
|---|---|---|---|---|---|
| typ | 1.59 ns | 1.38 ns | 0.600 (was 0.605) | 5.22 to 5.75 MHz | 71.6 deg |
| ss | 1.97 ns | 1.72 ns | 0.587 (was 0.596) | 3.25 to 3.71 MHz | 71.9 deg |
| ff | 1.31 ns | 1.08 ns | 0.606 (was 0.608) | 6.72 to 7.31 MHz | 69.4 deg |

The pump bench's rows stay met at typ, ss and ff: turn-on 0.32 / 0.28 / 0.50 deg and −5.4 / −4.1 / −11.4 kHz,
gmpump leakage at most 0.14 nA (ss). The shorter units halve the outputs' resistance: in the pump bench's DC deck at
typ the input-referred offset at 0.5 V out rose from 7.6 to 15.4 mV (hand runs of the deck on both netlists), which
moves the lock point some 5 degrees at the window's low end. The mirrors' mismatch and flicker noise rise by about
2 in sigma; no run here judges either, since gmpump has no mismatch run and the budget bench is not built.

**Shown by.** The model bench at typ, ss and ff (`pump_tau_p_ns`, `pump_tau_i_ns`, `bw_lo_mhz`, `bw_hi_mhz`,
`pm_deg`) and the pump bench at typ, ss and ff.
