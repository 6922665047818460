# 215: REF_LOST's bound came from the co-simulation's bridges

**Seen.** flow_setup read -0.719 ns on the path from REF_LOST to the gated enables (EN_SS, EN_FLL, PFD_EN, CNT_EN,
LOCK) against the SDC's 0.5 ns (flow bench in the clean-clone CI on 9533993, failure note 193). The 0.5 ns was the
refloss bench's LATENCY, and that was only the co-simulation's own delay: the input bridge's 10 ps, d_cosim's 100 ps
and the output bridge's 50 ps edge.

**Cause.** The bound was set from what the logic's stand-in does in the bench, not from what the analog side needs
while the enables are still high after the reference has gone. Two things set that need.
- The hold must be set before CKS0 moves again. With REF stopped, CKS0 rises only on noise.
- While the enables are high, the loop keeps driving VI without a reference. In FLL the PFD has no R edge to reset
  it, so DN stays on from the first divided edge and fllpump's whole current goes into C2 (VI) and through R_Z into
  C_I. In SS mode gmpump keeps putting G_I times its held sample into C_I and C2, at most G_I·A_s at the crest.

We read the first from the refloss bench on c418e99 (schematic, `signoff sim signoff/tally-lock.toml refloss
--corner C`, one corner at a time). The CKS0 edges are the same on this branch with the new bound to 10 ps.

| corner | REF_LOST after REF's last edge | first CKS0 edge after REF_LOST: warm_low, warm_high, bias_low |
|---|---|---|
| typ | 23.79 ns | 53.37, 71.37, 50.71 ns |
| ss | 27.75 ns | 30.71, 66.33, 47.59 ns |
| ff | 18.00 ns | 36.37, 54.08, 35.22 ns |

The currents and capacitors are the model bench's fits (schematic, `signoff sim signoff/tally-lock.toml model
--corner C` on c418e99's decks): fllpump's larger current, C2 with the I varactor on it, C_I, R_Z, G_I at trim 01,
A_s from the zero decks and K_I at the preset. VI is taken from rest with the helper on from REF's last edge, which
gives the most drift, and the tank's move is K_I times VI's.

| corner | I_FLL | C2 | C_I | R_Z | G_I·A_s | K_I | helper: VI by REF_LOST | added in 2 ns | SS crest: added in 2 ns |
|---|---|---|---|---|---|---|---|---|---|
| typ | 41.2 µA | 6.22 pF | 87.3 pF | 12.9 kΩ | 10.3 µA | 164.6 MHz/V | 136 mV, 22.4 MHz | 9.8 mV, 1.61 MHz | 0.22 mV, 0.04 MHz |
| ss | 33.0 µA | 6.78 pF | 95.9 pF | 14.5 kΩ | 6.3 µA | 128.0 MHz/V | 118 mV, 15.1 MHz | 7.3 mV, 0.93 MHz | 0.12 mV, 0.02 MHz |
| ff | 42.9 µA | 5.71 pF | 78.7 pF | 11.5 kΩ | 13.6 µA | 178.2 MHz/V | 118 mV, 21.1 MHz | 11.3 mV, 2.01 MHz | 0.32 mV, 0.06 MHz |

The hold therefore has at least 30.71 ns (ss, warm_low) before a noise edge reaches the logic. The drift grows by at
most 5.7 mV of VI and 1.0 MHz of tank a nanosecond (ff), on top of what refdet's own detection time already gives
and the redone step recovers. refdet's row lets REF_LOST come as late as 50 ns after REF's last edge, so the
project already accepts the drift of 50 ns with the enables high, and that leaves 22 ns at ss for the logic.

**Fix.** The SDC bounds REF_LOST to the five outputs at 2 ns, the same as every other asynchronous input. That is
15 times short of the first noise edge and 11 times short of refdet's allowance, and the tank moves at most
2.0 MHz (ff) in it, a tenth of what it has moved before REF_LOST rises. The refloss bench now reads the bound from
the SDC and judges the enables from it. The logic takes REF_LOST through a bridge of its own, 1.8 ns late (the bound
less d_cosim's 100 ps, the output edge's 50 ps and one 50 ps step of the input bridge's timing), so that EN_SS falls
just inside the bound, and a deck whose EN_SS falls more than 0.2 ns sooner fails.

**Shown by.** The refloss bench on this branch with the 2 ns bound (schematic, one corner at a time).

| corner | hold_failures | EN_SS's fall after REF_LOST (warm_low, warm_high) | resume after REF's return | CPU |
|---|---|---|---|---|
| typ | 0 | 1.959, 1.970 ns | 50.68, 55.72, 1040.7 ns | 130 s |
| ss | 0 | 1.947, 1.941 ns | 50.88, 55.95, 1035.9 ns | 99 s |
| ff | 0 | 1.947, 1.973 ns | 50.53, 50.55, 1035.5 ns | 125 s |

The resume times are those of c418e99 to 0.01 ns, where the bench took 131, 125 and 116 CPU s. Every CPU figure here
was read with the machine at a load of 5 to 7 from other work, so it can run up to 2.5 times high.

The flow bench on this branch (`signoff sim signoff/tally-lock.toml flow --corner typ`, routed layout with OpenRCX
parasitics, 5 % derate, 245 CPU s at the same load) places the same 2131 cells in the same 32093 µm² as on 9533993.
REF_LOST's worst path is now to CNT_EN at the slow corner, 1.219 ns through the input buffer, an inverter, the hold
flop's set arc, four gates and the output buffer, so +0.781 ns against 2 ns. At the fast corner it is +1.514 ns (to
EN_FLL). Every synchronous path meets setup by 1.598 ns, hold is +0.060 ns, and routing has no violation, so
flow_setup is met at +0.781 ns. The one-gate form of failure note 193 is not needed and was not tried.
