# 167: the comparison's plant held an offset from V_B at a typed VREG

**Seen.** Design review M8: in the whole deck at typ both the transistors and the model end with VP at 1.261 V and
VI within 0.6 mV, yet the model's sampled error holds at −5.9 degrees where the transistors' settles to 0. The
comparison's plant took V_B = 1.24996 V from the lpf deck at a 2.5 V supply, and osc_vreg0 as 2.5 V.

**Cause.** V_B is VREG over lpf's divider, and the run's VREG is its regulator's, some 2.52 V at typ. The P path then
has to hold 11 mV on VP, 11 mV over A_s G_P R_P = 1.86 mV/deg. The held sample that the plant starts from, which
holds VP where the run starts, was off by the same amount.

**Fix.** Every loop deck writes lpf's VB node, and the comparison's plant takes V_B and VREG from the run's own
operating point at t = 0, where the pump is off and VB is the divider's open-circuit voltage. The bench prints the
final offset, the model's error less the run's over the last five edges, beside model_err_pct for each run.

**Shown by.** The loop bench at ss (`model_offset_deg`, `settle_model_offset_deg`). The whole deck at typ was not run
again.
