# 246: the loop gain moved 4.25 times over the crossings of process and temperature

## Seen
The model bench with slow transistors at -40 C and fast ones at 125 C (failure note 245's runs, schematic, the
design of 202f1cf):

| crossing | A_s | G_P R_P | K_P | A_s G_P R_P K_P | bandwidth over the points | least phase margin |
|---|---|---|---|---|---|---|
| ss, -40 C | 0.1100 V/rad | 0.4022 | 31.36 MHz/V | 1.387 MHz/rad | 1.504 to 2.309 MHz | 57.7 deg |
| ss, 125 C (the ss corner) | 0.1394 V/rad | 0.5374 | 36.92 MHz/V | 2.726 MHz/rad | 3.366 to 3.778 MHz | 71.6 deg |
| ff, -40 C (the ff corner) | 0.2336 V/rad | 0.4759 | 43.41 MHz/V | 4.757 MHz/rad | 6.434 to 7.083 MHz | 68.4 deg |
| ff, 125 C | 0.3080 V/rad | 0.6088 | 31.45 MHz/V | 5.896 MHz/rad | 8.650 to 9.494 MHz | 65.1 deg |

The loop gain at ff and 125 C was 4.25 times that at ss and -40 C, and the bandwidth row was missed at both.

## Cause
Three parts, each moving the loop gain with temperature at a given process, and the balance struck at the two
corners (slow and hot against fast and cold) pushing the extremes out to the other two crossings.
- The samplers' transmission gates sat at a 0.5 V re-bias level. Operating points of one switch by hand: the 4 um n
  switch read 803 ohm at typ and 2.84 kohm at ss and -40 C at that level, and the 8 um p half over 10 kohm (its
  source 0.7 V under its well). An AC deck by hand with bank A tracking (vcobuf, sspd and lockdet, the tank driven
  differentially) gave a tracking gain from the tank to the held nodes at 6.4 GHz of 0.384 at typ, 0.222 at ss and
  -40 C, 0.292 at ss and 125 C, 0.462 at ff and -40 C and 0.453 at ff and 125 C: A_s spread 2 to 1 over process.
- The tank's tail came from a PTAT output of bgr, so the preset deck's swing went from 0.749 V pp at ss and -40 C
  to 1.541 V pp at ff and 125 C.
- gmpump's R_D was rhigh, whose TC of about -2300 ppm/K had been chosen to offset the samplers' process spread at the
  two corners (failure note 240): R_D read 30.7 kohm at ss and -40 C against 21.0 kohm at ss and 125 C.

## Fix
- sspd and lockdet's replica banks re-bias to VDD/4 and track through 8 um n switches alone, with half-size dummies
  on a local complement that take up the channel charge. With a fixed 1.05 V pp swing, the model bench's scan and
  zero decks by hand read A_s 0.2165 / 0.2108 / 0.2014 / 0.2234 / 0.2255 V/rad at typ, ss -40, ss 125, ff -40 and
  ff 125 C, and the held common mode 0.31 to 0.37 V. Without the dummies the held level fell to 0.07 to 0.10 V. With
  12 um switches A_s fell to 0.17 to 0.19 V/rad, since the switches' own capacitance loads the coupling divider.
- bgr's IB0, the vco's tail reference, is a CML unit (VBG over R_ref). The oscillator and preset decks by hand read
  the swing at 1.017 / 0.949 / 0.882 / 1.141 / 1.095 V pp at the same five crossings, and K_P 39.4 / 35.9 / 38.2 /
  39.2 / 35.1 MHz/V.
- gmpump takes the lower held level on an sg13_hv_pmos pair and has R_D of rppd (failure notes 250 and 251). With the
  new samplers and tail, the model bench kept every point within 3.3 to 7.2 MHz and 55 degrees for a factor of 1.036
  to 1.263 on both pump gains at R_D 16.7 kohm, so R_D is 11.1 kohm, near the window's middle.
- Bench mends came with it. The whole loop's operating point at typ failed at five VIs until both sampler banks
  started at the re-bias level, and the detector decks from zero needed vcobuf's start (failure note 245). CI's
  lockdet deck failed its settled check at every corner (held samples moving by 1.1 to 1.4 mV in one period) until
  its held nodes started at the held level that the sweep now records for each sampler, not at their coupled nodes'.
  The loop bench's REF delays, which set each run's preset error, were taken again from its own runs, since the
  samplers' new phase put the ten-cycle run's preset at 136 degrees at ss.

## Shown by
The model bench (`signoff sim signoff/tally-lock.toml model --corner C --at temp=T`, schematic, one ngspice a run)
on the netlists of 1157b82 (at typ and -40 C with d9539ba's decks, after the scan there had ended in NaN):

| crossing | A_s | G_P R_P | K_P | A_s G_P R_P K_P | bandwidth over the points | least phase margin | gain-scale window |
|---|---|---|---|---|---|---|---|
| typ, 27 C | 0.2064 V/rad | 0.4905 | 39.40 MHz/V | 3.989 MHz/rad | 5.160 to 5.760 MHz | 70.0 deg | 0.671 to 1.219 |
| typ, -40 C | 0.2038 V/rad | 0.4759 | 39.19 MHz/V | 3.802 MHz/rad | 4.770 to 5.425 MHz | 70.4 deg | 0.722 to 1.289 |
| typ, 125 C | 0.2005 V/rad | 0.4921 | 38.84 MHz/V | 3.832 MHz/rad | 5.121 to 5.546 MHz | 69.8 deg | 0.668 to 1.259 |
| ss, -40 C | 0.1779 V/rad | 0.4806 | 35.94 MHz/V | 3.073 MHz/rad | 3.627 to 4.376 MHz | 70.0 deg | 0.922 to 1.575 |
| ss, 125 C | 0.1686 V/rad | 0.4972 | 38.19 MHz/V | 3.202 MHz/rad | 3.950 to 4.362 MHz | 73.3 deg | 0.856 to 1.536 |
| ff, -40 C | 0.2318 V/rad | 0.4698 | 39.23 MHz/V | 4.271 MHz/rad | 5.813 to 6.318 MHz | 68.2 deg | 0.579 to 1.128 |
| ff, 125 C | 0.2364 V/rad | 0.4857 | 35.05 MHz/V | 4.024 MHz/rad | 5.327 to 6.026 MHz | 67.4 deg | 0.643 to 1.178 |

The loop gain now spreads 1.39 times over the seven crossings, and the common gain window is 0.922 to 1.128. The
lowest bandwidth is band 3 at the window's top at ss and -40 C, where K_I is 7.7 MHz/V.
