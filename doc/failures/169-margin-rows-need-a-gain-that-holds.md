# 169: the margin rows miss at ss and ff, and no single pump gain serves both

**Seen.** The model bench at typ, ss and ff on 1453a51 (the sampled loop with the sampler's memory and the pump's
settling, gmpump with 1/1 um mirrors): bw_margin_lo reads 3.25 MHz at ss (band 3 at the top of vimon's window, under
3.3) and bw_margin_hi 7.31 MHz at ff (band 3 at its preset, over 7.2). Phase margin is 69.4 degrees or more at every
point. The bandwidth and phase margin rows are met.

**Cause.** The loop gain does not hold over the corners. A_s G_P R_P K_P on band 3 reads 4.099 / 2.704 / 5.008
MHz/rad at typ / ss / ff, ×0.66 and ×1.22 of typ, nearly all from A_s (0.176 / 0.122 / 0.206 V/rad). With each
corner's K_I points, memory and settling as they are, each corner keeps both margin rows and 55 degrees only for a
factor on G_P and G_I inside the window the bench prints, which in loop gain is:

| corner | window of A_s G_P R_P K_P (MHz/rad) | in ratios of typ's 4.099 | today |
|---|---|---|---|
| typ | 2.698 to 5.022 | ×0.658 to ×1.225 | 4.099 |
| ss | 2.739 to 4.326 or more (the grid's end) | ×0.668 to ×1.055 or more | 2.704, 1.3 % low |
| ff | 2.532 to 4.939 | ×0.618 to ×1.205 | 5.008, 1.4 % high |

A knob that scales every corner alike (gmpump's output ratios or its trim, or R_P with C_I + C2 scaled inversely)
needs ×1.013 or more at ss and ×0.986 or less at ff, so none serves: the ff to ss ratio of the loop gain must fall
from 1.85 to 1.80 or below. Lowering typ by some 6 % with the spread as it is leaves ss at 2.54 MHz/rad, under its
window. R_P with C_I + C2 also moves the ripple pole, so its window differs a little from the table's.

**Fix.** Not applied here: the spread is set by what the bias, oscillator and sampler changes now under way do to A_s
(the CML tails' bias, the oscillator's bases and the tank's swing, sspd's re-bias). The arithmetic for the retune
after them:

- With the loop gain at ss and ff within ×0.75 and ×1.12 of typ, typ's gain must lie within 3.65 to 4.41 MHz/rad
  (ss's window needs 0.75 g ≥ 2.739, ff's 1.12 g ≤ 4.939), which today's 4.099 does, with 12 % and 8 % to spare.
- A pump bias that tracks the sampler, G_P and G_I in proportion to 1/A_s, would leave K_P R_P G_P's own spread,
  0.600 × 38.9 at typ against 0.587 × 37.8 at ss and 0.606 × 40.1 at ff, ×0.95 and ×1.04, well inside.
- The windows move with K_I, the memory and the pump's settling, so they are to be read again from the model bench's
  gain_scale_lo and gain_scale_hi at each corner after the merge.

**Shown by.** The model bench at typ, ss and ff (`bw_lo_mhz`, `bw_hi_mhz`, `pm_deg`, `loop_gain_mhz_per_rad`,
`gain_scale_lo`, `gain_scale_hi`).
