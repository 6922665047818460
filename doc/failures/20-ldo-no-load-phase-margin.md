# 20: ldo phase margin at no load

**Seen.** First cut of the ldo with a 2 pF cascode Miller capacitor (from VREG to the fold node) and 200 pF at the
output, in a scratch run of the loop bench deck at typ: 84 deg at 17 mA but 20 deg at no load, with the crossing at
1.4 MHz whatever the size of the capacitor (2 to 3.7 pF).

**Cause.** With 50 uA in the pass device its gm is about 1.5 mS, and the inner loop through the compensation
capacitor only splits the poles up to gm_p·Cc/(C_gate·C_out), 0.4 MHz with Cc = 2 pF, C_gate = 5 pF. Above that the
loop is a double integrator, gm1·gm_p/(s²·C_gate·C_out), which crosses at 1.4 MHz with no phase left.

**Fix.** Cc raised to 10 pF, twice the pass gate's capacitance, so the split holds past the crossing at no load.
The crossing is then gm1/Cc, about 1 MHz at every load.

**Shown by.** `signoff sim signoff/tally-lock.toml ldo`: pm_0ma_deg 71.1 (typ), 71.6 (ss), 70.0 (ff);
pm_20ma_deg 96.3, 96.4, 96.0.
