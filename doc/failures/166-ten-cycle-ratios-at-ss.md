# 166: the ten-cycle run's VP and VI ratios at ss are not the pump's settling

**Seen.** The ten-cycle run at ss reads VP's slope and VI's step against the pump and filter decks as 0.77 and 0.70
in the clean-clone CI on 86daf0b, and 0.874 and 0.540 in the loop bench at ss on the netlists of 1453a51 (gmpump
with 1/1 um mirrors), run by `signoff sim` from this version's loop bench.

**Cause.** The loop bench now reads both ratios the same way on the model's sampled loop from the run's own preset:

| reading at ss | VP ratio | VI ratio |
|---|---|---|
| the run (transistors) | 0.874 | 0.540 |
| model, pump settling in (tau_P 1.97 ns, tau_I 1.72 ns) | 0.968 | 1.042 |
| model, no settling | 0.960 | 0.997 |

- The pump's settling is not the shortfall. With today's mirrors it moves the model's readings by +1 % and +4 %.
  With the 2 um mirrors (some 5.7 ns at ss, failure note 164) a plant of the same values reads 0.82 and 1.12 against
  0.97 and 1.00 without (tests/test_loop.py), so then the lag explained most of VP's 0.77. VI's reading it raises,
  since a lagging current carries the earlier, larger samples' charge into the edges judged while the error falls.
- The DC fits are right where the decks put the pump: the settling deck's settled currents give G_P and G_I within
  0.1 % of the DC deck's at every corner (model bench at typ, ss and ff).
- What is left is in the loop. The run's held samples are flat over each hold (the mean from 0.2 to 4.9 ns equals
  the 1 ns reading to 0.2 mV), yet from edge 3 on VI − VREG moves by 0.100, 0.080, 0.100, 0.040, 0.070 and 0.050 mV a
  hold against 0.201, 0.153, 0.152, 0.107, 0.110 and 0.067 mV from G_I, each held sample, T and C_I + C2: the I
  output delivers half to three quarters of its DC charge. Both ratios use the run's own held-sample gain, so A_s
  does not enter. The settling run says the same of the I path over 80 cycles: its errors give G_I × 0.44 and
  G_P × 1.17 of the fits (loop bench at ss, `settle_scale_i`, `settle_scale_p`).

Not run down here: the pump's bias from bgr (IB4, some 62 uA at ss against the decks' 50 uA, failure note 125), the
held common mode (0.50 to 0.58 V against the decks' 0.6 V), and VREG's dip and overshoot after EN_SS rises (2.518,
2.514 and 2.521 V at 0, 2 and 30 ns in the settling run at ss), which the pump's VREG-referred mirrors see as a gate
step.

The same run shows the model's A_s low at ss. The loop locks on the held sample's falling zero (its slope against
the phase is negative), where the run's samples give 0.147 V/rad between errors of 8 and 27 degrees on either bank
and 0.168 V/rad over the whole run, against the scan's 0.122 V/rad at the rising zero with 5 fF on the held nodes.
The sampled loop's exact solution from the ten-cycle run's preset leaves 9.2 % of the preset against the run
(model_err_pct 9.4 % in Icarus) with A_s as fitted, and 6.5, 4.0 and 2.2 % with A_s ×1.1, ×1.2 and ×1.3 (hand run
of `linear_loop.trajectory` on the bench's plant file). The settling run's G_P × 1.17 says the same of the P path's
product. With A_s ×1.2 every ss point's bandwidth rises by 20 to 23 %, so the model bench's figures at ss are
low by about that.

**Fix.** None yet. The next steps are A_s at the zero the loop locks on, with gmpump on the held nodes (the memory
deck's kick gives the local slope there), and the settling deck at the loop's own operating point (IB4 from bgr,
the held common mode of sspd, VI at the preset), which would show whether the DC fit at the decks' bias is what the
I path misses in the loop.

**Shown by.** The loop bench at ss (`ten_vp_ratio`, `ten_vi_ratio`, `ten_model_vp_ratio`, `ten_model_vi_ratio`).
