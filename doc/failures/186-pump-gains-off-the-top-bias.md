# 186: the model fitted the pump's gains at a bias, VREG and held level that the top does not give

**Seen.** The model bench at typ, ss and ff on dd3e018 (`signoff sim ... model`, schematic) read bandwidth 5.13 to
5.71 / 3.29 to 3.69 / 6.74 to 7.31 MHz, so bw_margin_lo was missed at ss (3.286 MHz) and bw_margin_hi at ff
(7.310 MHz). Its gmpump decks took IB from an ideal 50 uA on VDDH and VREG from a typed 2.5 V through 0.5 ohm, and
held the inputs at 0.6 V. In the top gmpump's IB is bgr's PTAT output IB4 and VREG is the ldo's. Run on the same
headers, those give:

| corner | IB4 into gmpump | VREG of the preset deck | held common mode of the zero decks |
|---|---|---|---|
| typ | 50.9 uA | 2.495 V | 0.556 V |
| ss | 61.7 uA | 2.517 V | 0.525 V |
| ff | 43.7 uA | 2.483 V | 0.583 V |

IB4 is from a hand-run operating point of bgr into gmpump, and the other two columns are from the model bench's own
log.

**Cause.** Each difference moves G_P. We ran the model bench's gmpump deck by hand with one condition changed at a
time (G_P at trim 01 in uA/V, outputs at 1.25 V):

| corner | 50 uA, 2.5 V, 0.6 V | bgr, 2.5 V, 0.6 V | bgr, the ldo's VREG, 0.6 V | bgr, the preset's VREG, the held level |
|---|---|---|---|---|
| typ | 70.89 | 71.05 | 71.05 | 69.94 |
| ss | 62.00 | 63.20 | 63.21 | 59.49 |
| ff | 80.06 | 78.37 | 78.36 | 78.08 |

- The PTAT bias raises G_P by 1.9 % at ss and lowers it by 2.1 % at ff. R_D is about twice 2/gm, so G_P follows the
  tail current weakly, by a tenth to a sixth of its change.
- The lv input pair loses gain as the held level falls, by 5.9 % at ss between 0.6 and 0.525 V (failure note 175).
- VREG moves G_P by under 0.05 %, because the tails are mirrored from IB.

**Fix.** The gmpump decks of the pump and model benches take IB from bgr's IB4 on transistors, fed from the corner's
VDDH with its other outputs into 18 kohm. The pump bench takes VREG from the ldo's DC deck at 17 mA in the same run
and keeps its 0.6 V test level. The model bench runs its gmpump DC and settling decks after the zero decks, at the
preset deck's VREG, with the inputs held about the zero decks' common mode (the mean of each bank's last two samples
in both decks). The loop bench's own fits come from the same decks.

bgr's operating point needs gmin stepping in every sweep at ss. In the first ss run a stderr note landed inside a
result line of the buffered stdout ("measure t1_ip_g missing in the gmpump deck"), so the deck now prints every
result after its last analysis.

**Shown by.** The model bench at typ, ss and ff on fa78b90:

| corner | G_P, G_I (uA/V) | tau_P, tau_I | loop gain | bandwidth over the points | least phase margin | gain_scale window |
|---|---|---|---|---|---|---|
| typ | 69.94, 52.44 (were 70.89, 53.15) | 1.58, 1.37 ns | 3.968 MHz/rad | 5.05 to 5.63 MHz | 70.8 deg | 0.680 to 1.249 |
| ss | 59.49, 44.61 (were 62.00, 46.49) | 1.82, 1.55 ns | 2.624 MHz/rad | 3.13 to 3.53 MHz | 73.2 deg | 1.049 to 1.600 |
| ff | 78.08, 58.54 (were 80.06, 60.02) | 1.38, 1.16 ns | 4.865 MHz/rad | 6.57 to 7.13 MHz | 69.2 deg | 0.521 to 1.008 |

bw_margin_hi is now met at ff (7.13 MHz). bw_margin_lo is missed at ss by 5.2 % (3.13 MHz, band 4 at the top of
vimon's window), where it was missed by 0.4 %. The bandwidth and phase margin rows stay met, and the lock time and
the scenarios are as before. The pump bench at typ, ss and ff on fa78b90 meets its ten rows, with G_P 71.05 / 63.21
/ 78.36 uA/V at its 0.6 V level.

Note that the held common mode is still falling at the end of the zero decks, by some 2 mV every 10 ns at ss (a time
constant near 50 ns), so the level in lock may lie about 10 mV lower at ss and G_P some 2 % lower again. The loop
bench was not rerun. Its settling run put the transistors' P gain 17 % above the model's at ss, and the model's G_P
at ss is now 4 % lower, so the pump's bias does not explain that difference.
