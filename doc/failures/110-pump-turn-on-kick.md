# 110: turning on the pump and the R_Z bypass kicked the tank by 18 to 30 degrees

**Seen.** Pump bench, turn-on deck: gmpump, lpf and an lvlup for BYP on transistors, VP and VI loaded by the vco
itself with its tail current off, the held inputs at zero differential, trim 01, and EN_SS and BYP rising together
from sg13_lv inverters. VC and VI start where band 3 gives 6.4 GHz, and K_P and K_I come from the same run's band-3
oscillator decks with the tank's loads. The kick figures leave out what the pump's own offset current adds after the
edge (turnon_static_khz and turnon_ramp_khz_per_us, printed beside them).

| corner | VI preset (V) | phase (deg) | frequency step (kHz) | VI step (mV) | VP area (mV ns) | offset's share (kHz) |
|---|---|---|---|---|---|---|
| typ | 1.325 | −24.3 | −523 | −3.35 | −1888 | +87 |
| ss | 1.100 | −30.2 | −291 | −1.85 | −2406 | +78 |
| ff | 1.637 | −18.0 | −1165 | −6.74 | −1388 | +104 |

VP dipped to about 1.10 V some 10 to 35 ns after the edge, and VC and VI fell by the VI step. The design limit is
2 degrees and 50 kHz at every corner.

**Cause.** Two parts.

- With EN_SS low, gmpump grounded its mirrors' gates, NP and NN. The enable then charged some 0.7 pF of mirror gates
  from the load diodes' 20 µA, and the sinks, one mirror from NP, came up well before the sources, which go through
  the PD mirror as well. Its gate floats while the pump is off, so the kick also followed whatever level leakage left
  there: at ff the same deck read −22.0 degrees without the 1 pS shunts that the bench now adds to every node.
- The bypass switches drew some 130 fC from VC and VI as they closed, mostly the PMOS's, which is twice the NMOS.
  At typ this was −1.2 mV of the VI step.

**Fix.** In gmpump, the mirrors stay biased and EN_SS only steers their currents. Each output device is switched
between its output and DUMP, an rppd divider at VREG/2. The two gates of a pair share one on level, HN for the sinks
and LP for the sources, taken from replica stacks at the outputs' current density, so that an on switch holds its
device's drain at the diode's level on either side and the drain does not move when the current is steered. The
sinks share their current with the output one gate before the sources, and both leave DUMP together. Half-size
dummies in antiphase take back the switches' overlap charge on IP and II. The feed mirrors are cascoded from HN, so
that every mirror now works at its diode's drain voltage. This took the pump's offset at zero input from +87 to
+3 kHz of VP shift at typ. The matched drains also lost 2.7 % of G, which R_D (20 to 19.5 kohm) gives back. The new
bias draws 51 µA more from VREG (31 µA for DUMP, 10 µA for each stack), and 10 µA more while EN_SS is high.

EN_SS reaches VREG through a pull-down against a 10 µA source, not a latch. With a latch there (as in lvlup) the
whole transistor deck of the loop bench found no operating point at typ: gmin and source stepping failed with VC
and VI preset to 1.3196, 1.3206 and 1.3216 V. Without it all three converge, as they did before the change.

In lpf, half-size dummies of each switch's own type sit on either side, each driven by the opposite phase, and local
inverters drive all six gates from a sharpened copy of BYP_H, the PMOS gates one small gate after the NMOS gates.
lvlup's own output stage would take some 10 ns over these gates at ss, and VI, with only C2 on it, then stood 8 mV
off until the other gate moved. With all of the dummies on VC instead, the turn-on read within 0.7 degrees as well,
but when the bypass opened VI took the switches' whole VI-side charge: 48 mV at ff, decaying through R_Z and C2 over
some 65 ns.

| corner | phase (deg) | frequency step (kHz) | VI step (mV) | VP area (mV ns) | offset's share (kHz) | G_P (µA/V) | G_I (µA/V) |
|---|---|---|---|---|---|---|---|
| typ | +0.29 | −4.9 | −0.032 | +1.7 | +3.2 | 81.90 (−1.0 %) | 61.42 (−1.0 %) |
| ss | +0.26 | −3.5 | −0.022 | +7.2 | +2.2 | 72.00 (−0.8 %) | 53.99 (−0.8 %) |
| ff | +0.45 | −13.5 | −0.078 | −1.7 | +4.2 | 92.19 (−1.4 %) | 69.13 (−1.4 %) |

G is against the same bench's figures before the change (82.73 / 72.57 / 93.48 and 62.04 / 54.43 / 70.11 µA/V at
typ / ss / ff). The largest figure left is the frequency step at ff, where VI sits at 1.64 V and only the PMOS
bypass switch conducts. gmpump_leak reads 0.136 nA at ss, where it was 0.175 nA, and every other pump row reads as
before. The model bench at ss reads 3.08 MHz of bandwidth on the new gains.

Probes of the same deck, run with the latch still in the level shift: at trims 00 and 11 the turn-on read within
0.51 degrees and 13.8 kHz at typ and ff, and with both edges falling, run to 600 ns, VI ended within 0.13 mV of
where it was at every corner, against +2.7, +1.2 and +6.3 mV at typ, ss and ff before.

The loop bench at typ on this change (ten-cycle run on transistors, settling run on stand-ins) read a ten-cycle
run from a 25.8 degree preset ending at +6.0 degrees, where finding T1 of the review of the loop at every corner puts
the tenth edge at −14.0 degrees before, and 5.9 ppm over the settling run's last 20 cycles. ss and ff were not run.

**Shown by.** The pump bench's turn-on deck (turnon_phase_deg and turnon_ferr_khz, rows pump_turnon_phase and
pump_turnon_ferr), with its gains, leak and vimon, pfd and lvlup rows at the same run. The varactors' capacitance is
that of the tank at rest, and the turn-off edge has no figure of its own.
