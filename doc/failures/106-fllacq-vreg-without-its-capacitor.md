# fllacq run from below stops at node vreg after the lpf changes

## Seen
fllacq at typ (schematic, band 3, fit slope 162.68 MHz/V at 6.4 GHz) stopped in the run from 6.35 GHz
(VI from 0.9937 V) with "Timestep too small; time = 2.58289e-06 ... trouble with node vreg". Two lpf changes came
before it: antiphase dummies with local gate inverters on the R_Z bypass, and R_P and C_I + C2 scaled by 1.15 (R_PS
18.8 to 26.2 um, the C_I plates 81.65 to 75.8 um). The bench itself had not changed.

We ran the bench's own deck from below by hand over the whole 6 us, with one thing changed at a time.

| lpf | VREG | result |
|---|---|---|
| both changes (the bench's run) | 2.5 V through 0.5 ohm | stopped at 2.583 us, node vreg |
| bypass before the dummies, scaled | 2.5 V through 0.5 ohm | ran, settled at 3.159 us, mean error +0.0024 MHz |
| dummies, sizes before the scaling | 2.5 V through 0.5 ohm | ran, settled at 3.553 us, mean error +0.0176 MHz |
| both changes | the same, with the ldo's eight 50 pF output plates | ran, settled at 3.164 us, mean error +0.0029 MHz |

So neither change stops the run alone, and the two together do.

## Cause
The bench's VREG had no capacitance of its own. An AC deck of the lpf and the fllpump at rest, behind the same
0.5 ohm, put the 3 dB point of VREG at 3.7 THz before the dummies and 2.9 THz after, which is 0.086 and 0.110 pF to
ground and a time constant near 50 fs. This is some 2000 times shorter than the 100 ps step limit, the kind of node
that notes 45 and 105 found the damped trapezoidal rule does not hold. Where such a run stops depends on where its
steps land, and both changes move that. The dummies are on in FLL mode, so their channel, junction and well
capacitance now sits between VC, VI, VREG and the gate lines, and the scaling moves VC, VI and the settling path. In
the top, VREG carries the ldo's 400 pF output capacitor, so the filter is not at fault and no analog file changed.

## Fix
The bench loads VREG with the ldo's own output capacitor (eight cap_cmim plates of 183 um, as in the ldo), which
puts VREG's time constant behind the 0.5 ohm near 0.2 ns. The step limit, the integration and the tolerances are as
before, and both 6 us runs stay.

## Shown by
The hand runs above, from the bench's own deck and fit at typ, each over 6 us (286 to 358 CPU s a run with other
benches on the machine). fllacq at typ after the fix (schematic, two workers): from 6.45 GHz settled at 2.956 us,
mean error 0.0007 MHz, and from 6.35 GHz settled at 3.164 us, mean error 0.0029 MHz, so `fll_settle_us = 3.164`,
`fll_err_mhz = 0.0028762` and `fll_ki_mhz_per_v = 162.68`. The bench took 705.7 CPU s (357.5 s wall). The shorter
settling from below comes with the scaled filter: 3.548 us in note 105, 3.553 us with the dummies alone and 3.159 us
with the scaling alone.
