# lpf bypass switch too resistive

## Seen
A hand-run DC deck of the first lpf (10 uA through the closed bypass, VC swept 0.5-2.0 V) gave up to 270 ohm at ss
(hv transmission gate of 40 and 80 um), 190 ohm at typ.

## Cause
In SS mode the switch's resistance sits in series with C_I, so it adds a proportional term G_I R_on K_I to the
loop. With G_I = 83 uA/V and K_I = 110 MHz/V, 270 ohm is 23% of the P path's G_P R_P K_P (0.27 x 40 MHz/V), and it
moves with VC and corner. Thick-oxide devices are weakest at mid-rail, where both halves of the gate are half on.

## Fix
The gate went to 160 um (NMOS) and 320 um (PMOS), which gives at most 68 ohm at ss (6% of the P path). The switch's
few hundred fF sit on VC and VI, beside 100 pF and 5 pF.

## Shown by
pump bench: `byp_ron_ohm` = 49.37, 67.64 and 35.12 ohm at typ, ss and ff.
