# 152: ldo PSRR, attempt 3 (bias lines decoupled; 1 and 10 MHz out of reach)

**Seen.** After attempt 2 (note 23), `signoff sim signoff/tally-lock.toml ldo --corner ss` gave 15.1 / 10.4 /
21.4 dB at 1 / 10 / 50 MHz against 40 / 26 / 20 dB. In copies of the bench's PSRR deck (ss, 3.110 V in, 17 mA) the
bias lines carried a fixed share of the input ripple from DC up to a few MHz: PB 10 % and PC 21 % of it against
VDDH, NB 8 % and NC 23 % against VSS. RB sets the bias current from VDDH, and the diodes' 1/gm (29, 55, 23 and
64 kohm at ss) turn its ripple into gate ripple. With all four lines on 1 uF (a probe, not a design) the same deck
gave 24.8 / 16.7 / 20.8 dB.

**Tried.** Capacitors from each line to the rail its devices are referred to, PB and PC to VDDH, NB and NC to VSS.
Each set is one run of the ldo bench at ss with the block changed accordingly.

| PB / PC / NB / NC | 1 MHz | 10 MHz | 50 MHz |
|---|---|---|---|
| none (attempt 2) | 15.1 dB | 10.4 dB | 21.4 dB |
| 2 / 2 / 2 / 2 pF | 19.2 dB | 16.5 dB | 20.9 dB |
| 2 / 2 / 2 / 10 pF | 28.5 dB | 16.6 dB | 20.8 dB |
| 2 / 2 / 5 / 10 pF | 26.1 dB | 16.7 dB | 20.8 dB |
| 10 / 10 / 10 / 10 pF | 25.4 dB | 16.7 dB | 20.8 dB |

NC sets most of the 1 MHz figure. Its diode is the weakest (16 uS), so only some 10 pF puts its pole (230 kHz)
under 1 MHz; the 2 pF lines filter mainly at 10 MHz. The sets with a quieter NB read lower at 1 MHz, because the
ripple left on NB raises both fold sinks alike, the mirror carries its share to the pass gate in full while Cc takes
part of the other, and the difference partly cancels the gate's feedthrough described below. We keep 2 pF on NB and
do not tune that cancellation, which hangs on the cascodes' gm, Cc and RB's supply dependence.

**Kept.** 2 pF (cap_cmim 36.5 um square) on PB, PC and NB, 10 pF (82 um) on NC, and the start-up hold of note 153.
The ldo bench on the schematic:

| corner | 1 MHz | 10 MHz | 50 MHz | PM 0 / 20 mA | iq | sat margin | pg_delay_us |
|---|---|---|---|---|---|---|---|
| ss | 28.5 dB | 16.6 dB | 20.8 dB | 68.2 / 91.3 deg | 0.224 mA | 0.247 V | 2.92 |
| typ | 27.7 dB | 19.6 dB | 19.1 dB | 66.9 / 91.2 deg | 0.241 mA | 0.290 V | 2.58 |
| ff | 25.8 dB | 20.6 dB | 16.4 dB | 66.2 / 91.0 deg | 0.291 mA | 0.318 V | 2.21 |

The PSRR rows are stated at ss. The 50 MHz row stays met there, 0.6 dB lower than before. VBG, VREG and the
quiescent current are unchanged at every corner.

**Why 40 dB at 1 MHz and 26 dB at 10 MHz stay out of reach.** Figures are from the ldo bench at ss unless a probe
is named. The bench splits the rejection into N, the ripple current that the regulator drives into a held VREG, and
Y, its output admittance with a quiet input, so that PSRR = |Y / N|.

- With the pass gate tied to VDDH in AC (a probe: the gate fed through 1 GH and tied to VDDH by 1 F), VREG/VDDH is
  −5.2 / −23.4 / −34.4 dB. That is gds / |gds + jωC_out| with gds = 1.96 mS (pass_gds_ms) and C_out = 462 pF
  (8 × 55 pF of cap_cmim at ss and the bench's 20 pF). 40 dB at 1 MHz needs the loop to raise the output admittance
  55 times there.
- The loop broken at the feedback gate crosses at 0.43 MHz at no load (ugf_0ma_mhz) and 0.51 MHz at 20 mA, and gives
  −5.7 dB at 1 MHz (loop_1m_20ma_db). The amplifier's gain is 71 dB at 20 mA and 30 dB at no load (amp_gain_*).
  A dominant-pole loop would need its crossing near 55 MHz. At no load the pass device carries the divider's 46 uA,
  with gm_p0 = 0.83 mS and C_g = 2.7 pF, and the split output pole gm_p0·Cc / (2π·C_g·C_out) is at 1.5 MHz with
  Cc = 14.3 pF. The 68 deg at 0.43 MHz fits that pole, and 55 deg allows a crossing under 1 MHz. For 55 MHz the
  pole must reach about 80 MHz, fifty times higher. That takes 2.4 mA of minimum load against the 0.3 mA iq row, or
  9 pF of output capacitance where the 50 MHz row needs 370 pF (the loop has no gain there, so ωC_out ≥ 10·N =
  115 mS), or a Cc of some 700 pF. At 20 mA alone the same pole is at 79 MHz, which is why note 21 proposed a tail
  that follows the load; that attempt failed in note 23.
- The local loop through Cc, the cascode and the pass device already lifts the admittance. |Y| is 199 mS at 1 MHz
  (out_admittance_1m_ms), 69 times ωC_out, so the rejection is held back by N, not by loop gain. N is 7.5 mS at
  1 MHz (ripple_current_1m_ms), four times gds. With VREG held, the pass gate follows VDDH only through its own
  capacitances, 5.2 pF to VDDH against 0.72 pF of gate-drain overlap to VREG (a probe with gate and VDDH moving
  together draws 45.5 uA/V into the gate at 10 MHz). 1 − k is then 0.12 and gm·(1 − k) is 9 mS, with gm = 77.6 mS.
  Below the fold pole (the cascodes' 0.45 mS over Cc, 5.0 MHz) this gives PSRR ≈ Cc / (C_gd + C_g·gds/gm) =
  14.3 / 0.85, about 24.5 dB, which is what the 1 uF probe shows.
- Even a gate that followed VDDH exactly would leave N = gds and 40.1 dB, so 40 dB leaves the gate 0.03 mS of
  gm·(1 − k), a 1 − k of 0.0004. A larger Cc raises Cc/C_gd, but 40 dB needs about 85 pF, and that puts the fold
  pole at 0.85 MHz, under the tone.
- At 10 MHz the local loop is past the fold pole. |Y| = 74 mS (out_admittance_10m_ms) against N = 11.0 mS, the
  overlap floor (ripple_current_10m_ms), gives 16.6 dB. 26 dB needs |Y| three times higher or N under 3.7 mS. A
  capacitor alone would need 3.5 nF, and 600 pF already cost the no-load margin in note 23. Raising the fold pole
  threefold needs about three times the cascodes' gm. Holding the gate within 2.2 % of VDDH needs a gate node under
  0.5 kohm, a driver of about 2 mS. Either costs of the order of 0.2 mA, against 9 uA left under the iq row at
  ff (0.291 mA). A gate capacitor to VDDH lowers Y and N together, as the 10 pF runs of note 23 showed.

No route within the topology reaches either row under the iq and phase margin rows, so no further variant was run.
ldo_psrr_1m and ldo_psrr_10m stay printed as unmet, with 28.5 and 16.6 dB as their best figures, after the three
recorded attempts of notes 21, 23 and this one. The row that binds is the supply-induced jitter at ss, which the
ripple bench judges with the model's loop transfer.
