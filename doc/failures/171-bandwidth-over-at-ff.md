# 171: with A_s at the lock zero, the bandwidth row is missed at ff

**Seen.** The model bench at typ, ss and ff on afe0944, A_s from the zero decks (failure note 170): bw_mhz 8.31 MHz
at ff (band 3 at its preset), over the specification's 8 MHz, and bw_hi_mhz 7.72 to 8.31 MHz over bw_margin_hi at
every ff point. At ss bw_lo_mhz now reads 3.48 MHz, which meets bw_margin_lo (3.19 MHz before). Phase margin is 69.5
degrees or more everywhere. On f43f63d, with the scan's A_s, the same points read 6.66 to 7.22 MHz at ff.

**Cause.** The loop gain's spread over the corners is as before and all of it moved up. A_s G_P R_P K_P on band 3
reads 4.466 / 2.893 / 5.634 MHz/rad, ×0.65 and ×1.26 of typ, and the ff to ss ratio is 1.95 (1.86 before). The
factor on G_P and G_I that keeps the margin rows at every point is ×0.606 to ×1.117 at typ, ×0.953 or more at ss and
×0.879 or less at ff, so no pump trim or output ratio serves all three.

**Fix.** Not applied here, since the pump, its bias and the sampler are other blocks. The arithmetic for the retune:
- With typ's gain kept, the windows take ss at ×0.62 of typ's loop gain or more (×0.65 today) and ff at ×1.11 or
  less (×1.26 today). A G_P and G_I that track 1/A_s (failure note 169) would leave K_P R_P G_P's own spread, well
  inside that.
- A plain ×0.9 on both pump gains, worked on the same plant files with `linear_loop.figures`, gives 6.82 to 7.39 MHz
  at ff and 3.10 to 3.50 MHz at ss: the bandwidth row met, and bw_margin_hi at ff and bw_margin_lo at ss missed.

**Shown by.** The model bench at typ, ss and ff (`bw_mhz`, `bw_lo_mhz`, `bw_hi_mhz`, `gain_scale_lo`,
`gain_scale_hi`).
